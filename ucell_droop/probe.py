"""Peak rules against direct runs at the grid's interval middles"""

import json

from . import config, measure, store
from .char import held_points, open_patterns, quiet_run, timed_run
from .errors import RunError, UsageError
from .grid import settle_floor
from .model import PEAK_RULES, Model, build
from .simulate import simulate
from .unseen import Worst, edge_peaks, peak_errors

FIGURES = ("peak_draw_error_pct", "peak_return_error_pct", "peak_own_error_pct")
LIMIT_PCT = 10.0


def middles(values):
    """Each interval's middle."""
    return [round((low + high) / 2.0, 4) for low, high in zip(values, values[1:])]


def points(slews, loads):
    """The middles of every slew interval at each load, of every load interval at each slew, and of every
    cell of the grid."""
    found = [(slew, load) for slew in middles(slews) for load in loads]
    found += [(slew, load) for slew in slews for load in middles(loads)]
    return found + [(slew, load) for slew in middles(slews) for load in middles(loads)]


def plan(cell, corner, grid, supplies):
    """Every probe run of a cell: switching patterns at the middles, quiet transitions and open runs at the
    slew middles alone."""
    least, every_load = settle_floor(grid), grid["load_ff"]
    runs = []
    for vdd in (corner.vdd, min(supplies), max(supplies)):
        slews, loads = held_points(grid, corner, vdd)
        for pattern in cell.patterns:
            for output, _ in pattern.outputs:
                runs += [timed_run(pattern.key, output, slew, load, vdd, every_load, corner, least)
                         for slew, load in points(slews, loads)]
        for pattern in cell.quiet + open_patterns(cell):
            runs += [quiet_run(pattern.key, slew, vdd, every_load, corner, least) for slew in middles(slews)]
    return runs


def judge(cell, fitted, measured):
    """Worst peak figures of one model against the probe's runs, at the nominal supply and off it, with the
    count of edges past the limit."""
    worst = {"nominal": Worst(FIGURES), "off": Worst(FIGURES)}
    past = {"nominal": 0, "off": 0}
    for run, edges in measured.items():
        side = "nominal" if abs(run.vdd - fitted.nominal) < 1e-9 else "off"
        for edge, value in edges.items():
            where = (f"{run.pattern} {run.timed or '(open)'} input {edge} at {run.slew_ps:g} ps, "
                     f"{run.load_ff:g} fF, {run.vdd:.3g} V")
            event = fitted.predict(run.pattern, run.timed, edge, run.slew_ps, run.load_ff if run.timed else None, run.vdd)
            found = edge_peaks(event, value, where)
            missed = False
            for name, (error, text) in peak_errors(found, where):
                worst[side].keep(name, error, text)
                missed |= name != "peak_own_error_pct" and error > LIMIT_PCT
            past[side] += missed
    return {side: {"worst": found.found, "past_limit": past[side]} for side, found in worst.items()}


def main(arguments, data, cells, corner):
    """Run the probe of each named cell and print every peak rule's figures."""
    supplies = config.supplies(data, corner)
    rules = arguments.rules or list(PEAK_RULES)
    for name in rules:
        if name not in PEAK_RULES:
            raise UsageError(f"no peak rule {name!r}; the rules are {', '.join(PEAK_RULES)}")
    for name in arguments.cells:
        cell = cells[name]
        grid = config.grid_of(cell)
        folder = config.BUILD / "probe"
        runs = plan(cell, corner, grid, supplies)
        print(f"probe {cell.name} at {corner.name}: {len(runs)} transients at the interval middles", flush=True)
        results, keys, failures = simulate(cell, corner, runs, label="probe runs")
        if failures:
            raise RunError(f"{len(failures)} probe run(s) of {cell.name} failed, the first: {failures[0][1]}")
        measured = {run: measure.measure_run(results.path(key), run, cell) for run, key in zip(runs, keys)}
        manifest, arrays = store.load_char(cell.name, corner.name)
        report = {}
        for rule in rules:
            report[rule] = judge(cell, Model(build(manifest, dict(arrays), rule)), measured)
            for side, result in report[rule].items():
                figures = ", ".join(f"{figure.removeprefix('peak_').removesuffix('_error_pct')} "
                                    f"{value:.2f}%" for figure, (value, _) in result["worst"].items())
                print(f"{cell.name} rule {rule} {side}: {figures}; {result['past_limit']} edges past "
                      f"{LIMIT_PCT:g}%", flush=True)
                for figure, (value, where) in result["worst"].items():
                    print(f"  worst {figure}: {value:.2f}% at {where}")
        store.write_atomic(folder / f"{cell.name}.json",
                           lambda path, text=json.dumps({"transients": len(runs), "rules": report}, indent=1):
                           path.write_text(text))
    return 0
