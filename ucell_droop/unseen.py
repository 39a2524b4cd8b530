"""Unseen-point bench"""

import os
import zlib
from collections import Counter
from pathlib import Path

import numpy as np

from . import config, measure, ngspice, simulate, store
from .char import arc_name, quiet_run
from .errors import RunError, UsageError
from .liberty import Units, bilinear, read_tables

POINTS = 10
EDGE_MARGIN = 0.1  # share of an interval kept clear of its grid lines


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


def draw(slews, loads, seed, count=POINTS):
    """count points off every grid line, the first in the last interval of both axes."""
    return [(round(off_grid(slews, u)[0], 4), round(off_grid(loads, v)[0], 4))
            for u, v in positions(count, (slews, loads), seed)]


def draw_slews(slews, seed, count=POINTS):
    """count input slews off every grid line, the first in the last interval."""
    return [round(off_grid(slews, u)[0], 4) for (u,) in positions(count, (slews,), seed)]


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


def compare(cell, corner, runs, measured, tables, arrays, limits, multiple_states):
    """Worst figures of direct runs against the written tables and the stored charges."""
    worst = {"delay_slew_ratio": (0.0, ""), "vpwr_charge_error_fc": (0.0, ""), "vgnd_charge_error_fc": (0.0, "")}

    def keep(name, value, where):
        if not worst[name][1] or value > worst[name][0]:
            worst[name] = (value, where)

    for run, edges in zip(runs, measured):
        pattern = cell.pattern(run.pattern)
        when = pattern.when() if multiple_states.get((pattern.pin, run.timed)) else ""
        for edge, value in edges.items():
            where = f"{pattern.key} {run.timed or '(quiet)'} input {edge} at {run.slew_ps:g} ps, {run.load_ff:g} fF"
            if run.timed:
                out_edge = pattern.output_edge(run.timed, edge)
                for name, direct in ((f"cell_{out_edge}", value.delay * 1e12), (f"{out_edge}_transition", value.slew * 1e12)):
                    table = table_value(tables, run.timed, pattern.pin, when, name, run.slew_ps, run.load_ff)
                    keep("delay_slew_ratio", ratio(table, direct, limits),
                         f"{where} {name}: table {table:.2f} ps, ngspice {direct:.2f} ps")
            for name, quantity, direct in (("vpwr_charge_error_fc", "q_vpwr_fc", value.q_vpwr * 1e15),
                                           ("vgnd_charge_error_fc", "q_vgnd_fc", value.q_vgnd * 1e15)):
                key = store.table_key(pattern.key, run.timed, edge, quantity)
                stored = store_value(arrays, key, run.slew_ps, run.load_ff)
                keep(name, abs(stored - direct), f"{where}: model {stored:.2f} fC, ngspice {direct:.2f} fC")
    return worst


def main(arguments, data, cells, corner):
    """Run the unseen points of one characterised cell and print the worst figures."""
    cell = cells[arguments.cells[0].removeprefix(data["library"]["prefix"])]
    folder = Path(os.environ.get("SIGNOFF_DIR") or config.BUILD / "unseen" / cell.name)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if path and not Path(path).is_file():
            raise UsageError(f"{name} names {path}, which is missing")
    with store.lock(folder):
        return _bench(cell, corner, data, cells, folder, header, netlist)


def _bench(cell, corner, data, cells, folder, header, netlist):
    limits = config.load_limits()
    grid = config.grid_of(cell)
    manifest, arrays = store.load_char(cell.name, corner.name)
    library = store.library_path(corner.name)
    tables = read_tables(library, cells=[cell.full_name]).get(cell.full_name)
    if tables is None:
        raise RunError(f"{library} has no cell {cell.full_name}")
    seed = int(data["seeds"]["unseen"])
    excluded = {arc for name, arc in config.load_exclusions(data, cells) if name == cell.name}

    # draw the points of every pattern and quiet transition
    runs = []
    for pattern in cell.patterns:
        for output, _ in pattern.outputs:
            for slew, load in draw(grid["slew_ps"], grid["load_ff"], pattern_seed(seed, cell.name, pattern.key, output)):
                runs.append(simulate.Run(pattern.key, output, slew, load,
                                         simulate.expected_slew(slew, load, grid["load_ff"][-1])))
    for pattern in cell.quiet:
        for slew in draw_slews(grid["slew_ps"], pattern_seed(seed, cell.name, pattern.key, "")):
            runs.append(quiet_run(pattern.key, slew, grid["load_ff"]))
    print(f"unseen {cell.name} at {corner.name}: {len(runs)} points, {len(runs) * 2} edges", flush=True)

    # simulate them directly, one batch a pattern and output
    measured = []
    for (pattern_key, output), members in _groups(runs).items():
        pattern = cell.pattern(pattern_key)
        files = [f"unseen_{index}.raw" for index in range(len(members))]
        text = simulate.render_arc(cell, corner, pattern, output, members, files,
                                   header=f".include {header}" if header else None, netlist=netlist)
        run_folder = folder / "unseen"
        try:
            ngspice.run(text, run_folder, "unseen")
        except RunError as error:
            raise RunError(f"unseen run of {cell.name} {pattern_key} failed: {error}") from None
        for run, file in zip(members, files):
            measured.append((run, measure.measure_run(run_folder / file, run, corner.vdd, cell)))

    # compare the arcs that are written
    states = Counter((pattern.pin, output) for pattern in cell.patterns for output, _ in pattern.outputs)
    multiple = {key: count > 1 for key, count in states.items()}
    kept = [(run, edges) for run, edges in measured
            if not run.timed or not any(arc_name(cell.pattern(run.pattern), run.timed, edge) in excluded for edge in edges)]
    worst = compare(cell, corner, [run for run, _ in kept], [edges for _, edges in kept], tables, arrays, limits, multiple)
    for name, (value, where) in worst.items():
        print(f"worst {name.replace('_', ' ')}: {where}")
    for name, (value, _) in worst.items():
        print(f"{name} = {value:.6g}")
    return 0


def _groups(runs):
    groups = {}
    for run in runs:
        groups.setdefault((run.pattern, run.timed), []).append(run)
    return groups
