"""Index grid search"""

import sys
import tomllib

import numpy as np

from . import measure, simulate, store
from .config import ROOT, load_limits
from .errors import RunError
from .tables import bilinear

FIRST_SLEW_PS, LAST_SLEW_PS = 5.0, 1500.0
FIRST_LOAD_FF = 0.5
TARGET_SLEW_PS = 1500.0
POINTS = 7
MOST_POINTS = 16
BISECTIONS = 14
LEAST_EXPECTED_PS = 500.0


def timing_points(cell, corner, runs, workers=None, build=None):
    """{run: {(output, input edge): (delay ps, slew ps)}} for switching runs."""
    raw, keys, failures = simulate.simulate(cell, corner, runs, workers, build, label="grid runs")
    if failures:
        raise RunError(f"{len(failures)} grid runs of {cell.name} failed; first: {failures[0][1]}")
    found = {}
    for run, key in zip(runs, keys):
        try:
            edges = measure.measure_run(raw.path(key), run, cell)
        except RunError as error:
            raise RunError(f"grid run of {cell.name} {run.pattern} {run.timed} at {run.slew_ps:g} ps, "
                           f"{run.load_ff:g} fF: {error}") from None
        found[run] = {(run.timed, edge): (value.delay * 1e12, value.slew * 1e12) for edge, value in edges.items()}
    return found


def worst_slew(cell, corner, load_ff, expected_ps, workers=None, build=None, slew_ps=LAST_SLEW_PS, delay_too=False):
    """The largest output slew over every arc at one input slew (the last by default) and one load, and
    with delay_too the largest delay as well."""
    runs = [simulate.Run(pattern.key, output, slew_ps, load_ff, expected_ps, corner.vdd)
            for pattern in cell.patterns for output, _ in pattern.outputs]
    found = timing_points(cell, corner, runs, workers, build)
    slew = max(slew for result in found.values() for _, slew in result.values())
    return (slew, max(delay for result in found.values() for delay, _ in result.values())) if delay_too else slew


def last_load(cell, corner, workers=None, build=None):
    """The load at which the slowest arc's output slew reaches 1.5 ns: doubling, then bisection in log(load)."""
    low, slew = 20.0, worst_slew(cell, corner, 20.0, TARGET_SLEW_PS, workers, build)
    high = low
    for _ in range(BISECTIONS):
        if slew >= TARGET_SLEW_PS:
            break
        low, high = high, high * 2
        slew = worst_slew(cell, corner, high, 2.5 * slew, workers, build)
    else:
        raise RunError(f"{cell.name} does not reach a {TARGET_SLEW_PS:g} ps output slew at {high:g} fF")
    if high == low:
        raise RunError(f"{cell.name} already exceeds a {TARGET_SLEW_PS:g} ps output slew at {low:g} fF")
    for _ in range(BISECTIONS):
        middle = float(np.sqrt(low * high))
        if worst_slew(cell, corner, middle, 1.2 * TARGET_SLEW_PS, workers, build) < TARGET_SLEW_PS:
            low = middle
        else:
            high = middle
    return round(float(np.sqrt(low * high)), 3)


def settle_floor(grid):
    """The floor of a cell's settling gaps, as a slew (simulate.Run.least_ps), from its grid's least slew and,
    where the grid records it, its least delay.

    Eight least slews settle the slowest output of a cell that is slow even at its smallest load
    (a22oi_2). An output that switches only after the other has (fa_1's SUM after COUT) needs its delay
    on top, or a run timed on the fast output ends before the open one settles; the delay enters as an
    eighth, since the gap is eight times the floor.
    """
    return grid.get("least_slew_ps", 0.0) + grid.get("least_delay_ps", 0.0) / 8.0


def geometric(first, last, count=POINTS):
    return [round(float(value), 4) for value in np.geomspace(first, last, count)]


def allowed(direct, limits):
    """Half the delay and slew limit: the refinement's bound."""
    return 0.5 * max(limits["arc_error_pct"] / 100.0 * abs(direct), limits["arc_error_ps"])


def middle(kind, i, j, slews, loads):
    """The point a middle stands for: a slew interval's, a load interval's or a cell's centre."""
    x = (slews[i] + slews[i + 1]) / 2 if kind != "load" else slews[i]
    y = (loads[j] + loads[j + 1]) / 2 if kind != "slew" else loads[j]
    return x, y


def interval_misses(table, slews, loads, middles, limits):
    """Intervals whose middle misses bilinear interpolation.

    table maps (slew, load) to {arc: (delay, slew)} on the grid and at the middles, whose kinds are
    "slew" (i, j), "load" (i, j) or "centre" (i, j). Returns the slew and load intervals to split.
    """
    arcs = table[(slews[0], loads[0])]
    grids = {(arc, quantity): np.array([[table[(x, y)][arc][quantity] for y in loads] for x in slews])
             for arc in arcs for quantity in (0, 1)}
    split_slews, split_loads, centres = set(), set(), []
    for kind, i, j in middles:
        x, y = middle(kind, i, j, slews, loads)
        for (arc, quantity), values in grids.items():
            direct = table[(x, y)][arc][quantity]
            guess = bilinear(slews, loads, values, x, y)
            if abs(guess - direct) <= allowed(direct, limits):
                continue
            if kind == "slew":
                split_slews.add(i)
            elif kind == "load":
                split_loads.add(j)
            else:
                centres.append((i, j))
    for i, j in centres:
        if i not in split_slews and j not in split_loads:
            split_slews.add(i)
            split_loads.add(j)
    return split_slews, split_loads


def split(values, intervals, room):
    """Add the middle of the worst-placed intervals, at most `room` of them."""
    chosen = sorted(intervals, key=lambda index: values[index + 1] - values[index], reverse=True)[:room]
    added = [round((values[index] + values[index + 1]) / 2, 4) for index in chosen]
    return sorted(set(values) | set(added))


def least_point(cell, corner, workers=None, build=None):
    """The slowest arc's output slew and delay at the first input slew and load, which set the floor of
    every run's settling gap (settle_floor); they are run with a gap long enough for any cell here."""
    slew, delay = worst_slew(cell, corner, FIRST_LOAD_FF, LEAST_EXPECTED_PS, workers, build, FIRST_SLEW_PS, delay_too=True)
    return round(slew, 3), round(delay, 3)


def refine(cell, corner, slews, loads, workers=None, build=None, limits=None, log=sys.stderr, least=0.0):
    """Split intervals until every middle is within half the limit or an axis has 16 points."""
    limits = limits or load_limits()
    for rounds in range(1, 2 * MOST_POINTS):
        middles = [("slew", i, j) for i in range(len(slews) - 1) for j in range(len(loads))]
        middles += [("load", i, j) for i in range(len(slews)) for j in range(len(loads) - 1)]
        middles += [("centre", i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        points = {(x, y) for x in slews for y in loads}
        points |= {middle(kind, i, j, slews, loads) for kind, i, j in middles}
        runs = {}
        for x, y in sorted(points):
            for pattern in cell.patterns:
                for output, _ in pattern.outputs:
                    runs[(pattern.key, output, x, y)] = simulate.Run(
                        pattern.key, output, x, y, simulate.expected_slew(x, y, loads[-1], corner.vdd, corner.vdd),
                        corner.vdd, least)
        found = timing_points(cell, corner, list(runs.values()), workers, build)
        table = {}
        for (pattern_key, output, x, y), run in runs.items():
            for (_, edge), value in found[run].items():
                table.setdefault((x, y), {})[(pattern_key, output, edge)] = value
        split_slews, split_loads = interval_misses(table, slews, loads, middles, limits)
        print(f"  {cell.name} round {rounds}: {len(slews)} x {len(loads)} points, "
              f"{len(split_slews)} slew and {len(split_loads)} load intervals to split", file=log, flush=True)
        if not split_slews and not split_loads:
            return slews, loads, True
        room_slews, room_loads = MOST_POINTS - len(slews), MOST_POINTS - len(loads)
        if (not split_slews or room_slews <= 0) and (not split_loads or room_loads <= 0):
            return slews, loads, False
        if room_slews > 0:
            slews = split(slews, split_slews, room_slews)
        if room_loads > 0:
            loads = split(loads, split_loads, room_loads)
    return slews, loads, False


def search(cell, corner, workers=None, build=None, log=sys.stderr):
    """The committed grid of one cell."""
    last = last_load(cell, corner, workers, build)
    print(f"  {cell.name}: output slew reaches {TARGET_SLEW_PS:g} ps at {last:g} fF", file=log, flush=True)
    least, late = least_point(cell, corner, workers, build)
    print(f"  {cell.name}: the slowest arc's output slew at {FIRST_SLEW_PS:g} ps and {FIRST_LOAD_FF:g} fF is "
          f"{least:g} ps, and its delay {late:g} ps", file=log, flush=True)
    # only a cell with two outputs has one that an open run leaves to switch after the timed one
    late = late if len(cell.outputs) > 1 else 0.0
    slews, loads, met = refine(cell, corner, geometric(FIRST_SLEW_PS, LAST_SLEW_PS), geometric(FIRST_LOAD_FF, last),
                               workers, build, log=log, least=settle_floor({"least_slew_ps": least, "least_delay_ps": late}))
    return {"slew_ps": slews, "load_ff": loads, "last_load_ff": last, "met": met, "least_slew_ps": least,
            "least_delay_ps": late}


def write_grids(grids, path=None):
    """grids.toml, which says how it was made."""
    path = path or ROOT / "grids.toml"
    lines = ["# Generated by `ucell-droop grid` at 1.80 V and 25 C; edit cells.toml and rerun it instead.",
             "# Input slew (20-80%) in ps and load in fF. met = false: an axis reached 16 points first.", ""]
    for name in sorted(grids):
        grid = grids[name]
        lines += [f"[{name}]", f"slew_ps = [{', '.join(f'{value:g}' for value in grid['slew_ps'])}]",
                  f"load_ff = [{', '.join(f'{value:g}' for value in grid['load_ff'])}]",
                  f"last_load_ff = {grid['last_load_ff']:g}", f"met = {'true' if grid['met'] else 'false'}"]
        if grid.get("least_slew_ps"):
            lines.append(f"least_slew_ps = {grid['least_slew_ps']:g}")
        if grid.get("least_delay_ps"):
            lines.append(f"least_delay_ps = {grid['least_delay_ps']:g}")
        lines.append("")
    text = "\n".join(lines)
    tomllib.loads(text)
    store.write_atomic(path, lambda temporary: temporary.write_text(text))
