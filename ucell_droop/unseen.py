"""Unseen-point bench"""

import os
import zlib
from collections import Counter
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import config, jobs, measure, ngspice, simulate, store
from .char import arc_name, quiet_run, timed_run
from .errors import RunError, UsageError
from .liberty import Units
from .liberty_reader import read_tables
from .tables import bilinear
from .grid import settle_floor
from .model import Model, sub_loads, sub_slews

POINTS = 10
FIXED = 3
EDGE_MARGIN = 0.1  # share of an interval kept clear of its grid lines
PAIR_V = 0.10  # each point's partner lies this much lower in supply, for the slope


def latin_hypercube(count, dimensions, seed):
    """Stratified samples in [0, 1): one per stratum on every axis."""
    generator = np.random.default_rng(seed)
    samples = np.empty((count, dimensions))
    for axis in range(dimensions):
        samples[:, axis] = (generator.permutation(count) + generator.uniform(0, 1, count)) / count
    return samples


def off_grid(index, fraction_position):
    """A value inside an interval of a rising index, EDGE_MARGIN clear of its ends."""
    index = np.asarray(index, float)
    position = fraction_position * (len(index) - 1)
    interval = min(int(position), len(index) - 2)
    fraction = EDGE_MARGIN + (1 - 2 * EDGE_MARGIN) * (position - interval)
    return float(index[interval] + fraction * (index[interval + 1] - index[interval])), interval


def positions(count, axes, seed):
    """Stratified positions in [0, 1), the first moved into the last interval of each axis."""
    samples = latin_hypercube(count, len(axes), seed)
    for axis, index in enumerate(axes):
        samples[0, axis] = (len(index) - 2 + samples[0, axis]) / (len(index) - 1)
    return samples


def draw_points(axes, seed, count=POINTS):
    """count points off every grid line of each axis, the first in the last interval of every axis."""
    return [tuple(round(off_grid(axis, u)[0], 4) for axis, u in zip(axes, sample))
            for sample in positions(count, axes, seed)]


def draw(slews, loads, seed, count=POINTS):
    """count points in slew and load, off every grid line, the first in both last intervals."""
    return draw_points((slews, loads), seed, count)


def draw_slews(slews, seed, count=POINTS):
    """count input slews off every grid line, the first in the last interval."""
    return [slew for (slew,) in draw_points((slews,), seed, count)]


def upper_supplies(supplies):
    """The supply grid lines that leave room for a partner PAIR_V lower."""
    return [value for value in supplies if value >= supplies[0] + PAIR_V - 1e-9]


def pattern_seed(base, cell, pattern, output):
    return base + zlib.crc32(f"{cell}|{pattern}|{output}".encode())


def ratio(table, direct, limits):
    """Error over the limit of 5% or 2 ps, the larger."""
    return abs(table - direct) / max(limits["arc_error_pct"] / 100.0 * abs(direct), limits["arc_error_ps"])


def table_value(tables, output, related, when, name, slew_ps, load_ff):
    for group in tables["timing"]:
        if group["output"] == output and group["related_pin"] == related and group.get("when", "") == when:
            written = group["tables"][name]
            return Units.PS * bilinear(*written, Units.time(slew_ps), Units.capacitance(load_ff))
    raise RunError(f"the library has no {name} of {output} from {related} with when '{when}'")


def store_value(arrays, key, slew_ps, load_ff):
    """A stored figure interpolated as the Liberty reader does; quiet transitions have one load."""
    values = arrays[key]
    loads = list(arrays["load_ff"]) if values.shape[1] > 1 else [float(arrays["load_ff"][0])]
    return bilinear(list(arrays["slew_ps"]), loads, values, slew_ps, load_ff)


class Worst:
    """The largest value of each figure and where it was found; the first of equal values is kept."""

    def __init__(self, names):
        self.found = {name: (0.0, "") for name in names}

    def keep(self, name, value, where):
        if not np.isfinite(value):
            raise RunError(f"{name} is {value} at {where}")
        if not self.found[name][1] or value > self.found[name][0]:
            self.found[name] = (float(value), where)


def _where(pattern, run, edge):
    return (f"{pattern.key} {run.timed or '(quiet)'} input {edge} at {run.slew_ps:g} ps, "
            f"{run.load_ff:g} fF, {run.vdd:.4g} V")


def compare(cell, corner, runs, measured, tables, arrays, limits, multiple_states):
    """Worst figures of direct runs at the corner's supply against the written tables and the stored charges."""
    worst = Worst(("delay_slew_ratio", "vpwr_charge_error_fc", "vgnd_charge_error_fc"))
    for run, edges in zip(runs, measured):
        pattern = cell.pattern(run.pattern)
        when = pattern.when() if multiple_states.get((pattern.pin, run.timed)) else ""
        for edge, value in edges.items():
            where = _where(pattern, run, edge)
            if run.timed:
                out_edge = pattern.output_edge(run.timed, edge)
                for name, direct in ((f"cell_{out_edge}", value.delay * 1e12), (f"{out_edge}_transition", value.slew * 1e12)):
                    table = table_value(tables, run.timed, pattern.pin, when, name, run.slew_ps, run.load_ff)
                    worst.keep("delay_slew_ratio", ratio(table, direct, limits),
                               f"{where} {name}: table {table:.2f} ps, ngspice {direct:.2f} ps")
            for name, quantity, direct in (("vpwr_charge_error_fc", "q_vpwr_fc", value.q_vpwr * 1e15),
                                           ("vgnd_charge_error_fc", "q_vgnd_fc", value.q_vgnd * 1e15)):
                key = store.table_key(pattern.key, run.timed, edge, quantity)
                stored = store_value(arrays, key, run.slew_ps, run.load_ff)
                worst.keep(name, abs(stored - direct), f"{where}: store {stored:.2f} fC, ngspice {direct:.2f} fC")
    return worst.found


MODEL_FIGURES = ("model_delay_slew_ratio", "model_vpwr_charge_error_fc", "model_vgnd_charge_error_fc",
                 "peak_draw_error_pct", "peak_return_error_pct", "peak_own_error_pct", "supply_slope_error_pct")


def compare_model(cell, model, pairs, limits):
    """Worst figures of the model against direct runs; pairs are ((run, edges) at V, (run, edges) at V - 0.10 V)."""
    worst = Worst(MODEL_FIGURES)
    for pair in pairs:
        delays = {}
        for run, edges in pair:
            pattern = cell.pattern(run.pattern)
            for edge, value in edges.items():
                where = _where(pattern, run, edge)
                event = model.predict(run.pattern, run.timed, edge, run.slew_ps, run.load_ff if run.timed else None, run.vdd)

                # delay and slew
                if run.timed:
                    for name, predicted, direct in (("delay", event.delay_ps, value.delay * 1e12),
                                                    ("slew", event.slew_ps, value.slew * 1e12)):
                        worst.keep("model_delay_slew_ratio", ratio(predicted, direct, limits),
                                   f"{where} {name}: model {predicted:.2f} ps, ngspice {direct:.2f} ps")
                    delays.setdefault(edge, []).append((run.vdd, event.delay_ps, value.delay * 1e12))

                # charge and peaks of each supply
                for supply, predicted, direct in (("vpwr", event.q_vpwr_fc, value.q_vpwr * 1e15),
                                                  ("vgnd", event.q_vgnd_fc, value.q_vgnd * 1e15)):
                    worst.keep(f"model_{supply}_charge_error_fc", abs(predicted - direct),
                               f"{where} {supply.upper()}: model {predicted:.2f} fC, ngspice {direct:.2f} fC")
                for name, text in peak_errors(edge_peaks(event, value, where), where):
                    worst.keep(name, *text)

        # slope of delay against supply over the pair
        for edge, points in delays.items():
            (high, model_high, direct_high), (low, model_low, direct_low) = points
            direct = (direct_high - direct_low) / (high - low)
            predicted = (model_high - model_low) / (high - low)
            worst.keep("supply_slope_error_pct", 100.0 * abs(predicted - direct) / abs(direct),
                       f"{_where(cell.pattern(pair[0][0].pattern), pair[0][0], edge)} to {low:.4g} V: "
                       f"model {predicted:.1f} ps/V, ngspice {direct:.1f} ps/V")
    return worst.found


def edge_peaks(event, value, where):
    """{supply: ((draw, return) of the model's event, (draw, return) of the measured edge)} in uA, each
    read from its own bins."""
    direct_edges = measure.bin_edges(*value.span) * 1e12
    return {supply: (measure.peaks(model_edges, current, f"the model's {supply.upper()} at {where}"),
                     measure.peaks(direct_edges, direct * 1e6, f"ngspice's {supply.upper()} at {where}"))
            for supply, model_edges, current, direct in (
                ("vpwr", event.vpwr_edges_ps, event.i_vpwr_ua, value.i_vpwr),
                ("vgnd", event.vgnd_edges_ps, event.i_vgnd_ua, value.i_vgnd))}


def share(error, scale):
    """An error in percent of a scale; against a zero scale, any error is all of it."""
    if scale > 0:
        return 100.0 * error / scale
    return 100.0 if error > 0 else 0.0


# A peak under 1 uA drops the far rail's 52 ohm by under 52 uV, a fortieth of the playback's 2 mV floor,
# so it is too small to judge against itself.
OWN_FLOOR_UA = 1.0


def peak_errors(found, where):
    """Each supply's peak draw and peak return against ngspice, found {supply: ((draw, return) of the
    model, (draw, return) of ngspice)}: a draw's error in percent of the edge's largest draw over its
    supplies, a return's of its largest return, and each in percent of its own figure where that is at
    least OWN_FLOOR_UA. A return of a few nA, which is all that a slow edge pushes back, is judged
    against the edge's largest return alone.

    Yields (figure name, (value, where)) for Worst.keep."""
    largest = [max(direct[position] for _, direct in found.values()) for position in (0, 1)]
    for position, kind in enumerate(("draw", "return")):
        for supply, (model, direct) in found.items():
            error = abs(model[position] - direct[position])
            text = (f"{where} {supply.upper()} peak {kind}: model {model[position]:.2f} uA, "
                    f"ngspice {direct[position]:.2f} uA")
            yield f"peak_{kind}_error_pct", (share(error, largest[position]),
                                              f"{text}, edge's largest {largest[position]:.2f} uA")
            if direct[position] >= OWN_FLOOR_UA:
                yield "peak_own_error_pct", (share(error, direct[position]), text)


KINDS = ("drawn", "fixed", "found")  # drawn, in the weakest sub-grid cell, or listed in cells.toml


@dataclass(frozen=True)
class Point:
    """One unseen point: its run at V, its partner PAIR_V lower and its projection to the corner's supply."""

    high: simulate.Run
    low: simulate.Run
    nominal: simulate.Run
    kind: str = "drawn"


def _point(make, vdd, nominal, kind="drawn"):
    return Point(make(vdd), make(round(vdd - PAIR_V, 4)), make(nominal), kind)


def found_supply(vdd, supplies):
    """The upper supply of a listed point's pair: the point itself where its partner PAIR_V lower stays
    in the sweep, and otherwise the supply PAIR_V above it, so that the point is the partner."""
    return vdd if vdd - PAIR_V >= min(supplies) - 1e-9 else round(vdd + PAIR_V, 4)


def weakest(axis, kept, last):
    """FIXED values in the sub-grid cell at an axis's end (the last or the first), each in the middle of
    one of the whole grid's intervals there, the last interval's point first; kept are the sub-grid's
    indexes."""
    axis = list(map(float, axis))
    low, high = (kept[-2], kept[-1]) if last else (kept[0], kept[1])
    intervals = list(range(low, high))
    intervals = intervals[::-1] if last else intervals
    return [round((axis[index] + axis[index + 1]) / 2.0, 4) for index in (intervals * FIXED)[:FIXED]]


def fixed_points(grid, supplies):
    """FIXED points in the weakest sub-grid cell, the last slew interval and the first load interval,
    with their partners PAIR_V lower in the lowest supply interval."""
    slews = weakest(grid["slew_ps"], sub_slews(len(grid["slew_ps"])), True)
    loads = weakest(grid["load_ff"], sub_loads(len(grid["load_ff"])), False)
    lowest = sorted(supplies)[:2]
    partners = [round(lowest[0] + (lowest[1] - lowest[0]) * share, 4) for share in (0.3, 0.5, 0.7)]
    return [(slew, load, round(vdd + PAIR_V, 4)) for slew, load, vdd in zip(slews, loads, partners)]


def plan(cell, corner, grid, supplies, seed, found=()):
    """The unseen points of every pattern's outputs and every quiet transition: the drawn ones, then
    the fixed ones of each, then the points that cells.toml lists for the cell."""
    points = []
    upper = upper_supplies(supplies)
    fixed = fixed_points(grid, supplies)
    for pattern in cell.patterns:
        for output, _ in pattern.outputs:
            drawn = draw_points((grid["slew_ps"], grid["load_ff"], upper), pattern_seed(seed, cell.name, pattern.key, output))
            for number, (slew, load, vdd) in enumerate(drawn + fixed):
                make = partial(timed_run, pattern.key, output, slew, load, loads=grid["load_ff"], corner=corner,
                               least=settle_floor(grid))
                points.append(_point(make, vdd, corner.vdd, "fixed" if number >= len(drawn) else "drawn"))
    for pattern in cell.quiet:
        drawn = draw_points((grid["slew_ps"], upper), pattern_seed(seed, cell.name, pattern.key, ""))
        for number, (slew, vdd) in enumerate(drawn + [(slew, vdd) for slew, _, vdd in fixed]):
            make = partial(quiet_run, pattern.key, slew, loads=grid["load_ff"], corner=corner,
                           least=settle_floor(grid))
            points.append(_point(make, vdd, corner.vdd, "fixed" if number >= len(drawn) else "drawn"))

    # add the listed points, each inside the grid and the sweep
    for entry in found:
        for axis, value in (("slew_ps", entry["slew_ps"]), ("load_ff", entry["load_ff"])):
            if entry["output"] or axis == "slew_ps":
                if not grid[axis][0] <= value <= grid[axis][-1]:
                    raise UsageError(f"cells.toml [[unseen_point]] of {cell.name} {entry['pattern']}: {axis} {value:g} "
                                     f"lies off the grid ({grid[axis][0]:g} to {grid[axis][-1]:g})")
        if entry["output"]:
            make = partial(timed_run, entry["pattern"], entry["output"], entry["slew_ps"], entry["load_ff"],
                           loads=grid["load_ff"], corner=corner, least=settle_floor(grid))
        else:
            make = partial(quiet_run, entry["pattern"], entry["slew_ps"], loads=grid["load_ff"], corner=corner,
                           least=settle_floor(grid))
        point = _point(make, found_supply(entry["vdd"], supplies), corner.vdd, "found")
        if point not in points:
            points.append(point)
    return points


def kept(cell, run, excluded):
    """The input edges of a run whose arcs are in the library: a timed run's by its arc on each edge, a
    quiet one's both or neither by its pin."""
    pattern = cell.pattern(run.pattern)
    if not run.timed:
        return set() if f"{pattern.pin}/quiet" in excluded else set(config.EDGES)
    return {edge for edge in config.EDGES if arc_name(pattern, run.timed, edge) not in excluded}


def run_all(cell, corner, runs, folder, header, netlist):
    """Every run simulated directly and measured: {run: edges}. A failed run fails the bench."""
    batches = [[run for run, _ in batch] for batch in simulate.batched({run: run for run in runs})]
    measured = {}

    def launch(batch, slot):
        pattern = cell.pattern(batch[0].pattern)
        files = [f"unseen_{index}.raw" for index in range(len(batch))]
        text = simulate.render_arc(cell, corner, pattern, batch[0].timed, batch, files,
                                   header=f".include {header}" if header else None, netlist=netlist)
        return ngspice.start(text, folder / f"w{slot}", "unseen")

    def collect(batch, slot, code):
        try:
            ngspice.finish(folder / f"w{slot}", "unseen", code)
        except RunError as error:
            raise RunError(f"unseen run of {cell.name} {batch[0].pattern} failed: {error}") from None
        for index, run in enumerate(batch):
            measured[run] = measure.measure_run(folder / f"w{slot}" / f"unseen_{index}.raw", run, cell)

    jobs.run_all(batches, len(os.sched_getaffinity(0)), launch, collect)
    return measured


def main(arguments, data, cells, corner):
    """Run the unseen points of one characterised cell and print the worst figures."""
    cell = cells[arguments.cells[0].removeprefix(data["library"]["prefix"])]
    folder, header, netlist = store.bench_inputs(config.BUILD / "unseen" / cell.name)
    with store.lock(folder):
        return _bench(cell, corner, data, cells, folder, header, netlist)


def _bench(cell, corner, data, cells, folder, header, netlist):
    limits = config.load_limits()
    grid = config.grid_of(cell)
    supplies = config.supplies(data, corner)
    manifest, arrays = store.load_char(cell.name, corner.name)
    arrays = store.at_supply(arrays, corner.vdd)
    model = Model.load(cell.name, corner.name)
    library = store.library_path(corner.name)
    tables = read_tables(library, cells=[cell.full_name]).get(cell.full_name)
    if tables is None:
        raise RunError(f"{library} has no cell {cell.full_name}")
    excluded = {arc for name, arc in config.load_exclusions(data, cells) if name == cell.name}

    # draw the points, add the listed ones and simulate them directly
    found = config.load_found_points(data, cells).get(cell.name, [])
    points = plan(cell, corner, grid, supplies, int(data["seeds"]["unseen"]), found)
    runs = [run for point in points for run in (point.high, point.low, point.nominal)]
    print(f"unseen {cell.name} at {corner.name}: {len(points)} points, {len(set(runs))} transients", flush=True)
    measured = run_all(cell, corner, runs, folder / "unseen", header, netlist)

    # leave out the edges whose arcs are declared left out, and fail where nothing is left
    edges = {run: kept(cell, run, excluded) for run in measured}
    dropped = {run: {edge: value for edge, value in found.items() if edge not in edges[run]}
               for run, found in measured.items()}
    measured = {run: {edge: value for edge, value in found.items() if edge in edges[run]}
                for run, found in measured.items()}
    left_out = [point for point in points if dropped[point.high]]
    points = [point for point in points if edges[point.high]]
    if not points:
        raise RunError(f"every arc of {cell.name} is left out, so its unseen bench has nothing to compare")

    # compare the written tables at the corner's supply, then the model at every supply
    states = Counter((pattern.pin, output) for pattern in cell.patterns for output, _ in pattern.outputs)
    multiple = {key: count > 1 for key, count in states.items()}
    nominal = [point.nominal for point in points]
    worst = compare(cell, corner, nominal, [measured[run] for run in nominal], tables, arrays, limits, multiple)
    def pairs(chosen):
        return [((point.high, measured[point.high]), (point.low, measured[point.low])) for point in chosen]

    worst |= compare_model(cell, model, pairs(points), limits)
    for name, (value, where) in worst.items():
        print(f"worst {name.replace('_', ' ')}: {where}")

    # the model's figures of each kind of point apart, which gate nothing alone
    for kind in KINDS:
        chosen = [point for point in points if point.kind == kind]
        if chosen:
            figures = compare_model(cell, model, pairs(chosen), limits)
            print(f"{kind} points: " + ", ".join(f"{name} {value:.4g}" for name, (value, _) in figures.items()))

    # the left-out arcs' edges, so that their misses stay in sight
    if left_out:
        outside = [((point.high, dropped[point.high]), (point.low, dropped[point.low])) for point in left_out]
        for name, (value, where) in compare_model(cell, model, outside, limits).items():
            if where:
                print(f"left out of the library, gating nothing: {name} {value:.4g} at {where}")
    for name, (value, _) in worst.items():
        print(f"{name} = {value:.6g}")
    return 0
