"""Ring oscillators of a cell in ngspice"""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import config, kit, ngspice, rail, simulate, store
from .config import BUILD
from .errors import RunError, UsageError
from .tables import bilinear

STAGES = 11
PERIODS = 6
JUDGED = 3
RETRIES = 3
IDEAL = "ideal"


def ring_pattern(cell):
    """The input pattern of the ring's stage, from the cell's ring configuration; it must invert."""
    sides = cell.ring["sides"]
    key = cell.ring["input"]
    if sides:
        key += ":" + config.when_text([(pin, sides[pin]) for pin in cell.inputs if pin in sides])
    pattern = cell.pattern(key)
    if dict(pattern.outputs).get(cell.ring["output"], 0) >= 0:
        raise UsageError(f"the ring stage of {cell.name} does not invert, so a ring of it would not oscillate")
    return pattern


def stage_load_ff(manifest, cell):
    """The load of each stage: the next stage's ring input, as rise and fall pin capacitance in fF."""
    return manifest["pin_capacitance_ff"][cell.ring["input"]]


def tap_capacitance_f(cell, manifest):
    """Each tap's supply capacitance: the mean over the two input states that a ring stage passes through."""
    pattern = ring_pattern(cell)
    found = [capacitance for state, capacitance in zip(cell.states(), manifest["supply_cap_ff"])
             if all(state[pin] == value for pin, value in pattern.sides)]
    if len(found) != 2:
        raise RunError(f"{cell.name}: {len(found)} input states fit the ring stage, not 2")
    return float(np.mean(found)) * 1e-15


def _around(supplies, vdd):
    """The swept supplies that bracket vdd, each with its weight in a line between them."""
    same = np.flatnonzero(np.isclose(supplies, vdd, rtol=0, atol=1e-9))
    if len(same) or len(supplies) == 1:
        return {int(same[0]) if len(same) else 0: 1.0}
    upper = int(np.clip(np.searchsorted(supplies, vdd), 1, len(supplies) - 1))
    share = float(np.clip((vdd - supplies[upper - 1]) / (supplies[upper] - supplies[upper - 1]), 0.0, 1.0))
    return {upper - 1: 1.0 - share, upper: share}


def estimate(cell, corner, manifest, arrays, stages=STAGES):
    """A first guess of the period and the fastest output slew, in ps, from the stored tables, along a line
    between the swept supplies around the corner's.

    A supply other than the one of the whole grid holds only the sub-grid (manifest sub_grid) and NaN
    elsewhere, so each supply's table is read on its own points."""
    pattern = ring_pattern(cell)
    output = cell.ring["output"]
    supplies = np.asarray(arrays["supply_v"], float)
    slews, loads = np.asarray(arrays["slew_ps"], float), np.asarray(arrays["load_ff"], float)
    sub_grid = manifest["sub_grid"]
    weights = _around(supplies, corner.vdd)

    def held(index):
        if np.isclose(supplies[index], sub_grid["whole_grid_v"], rtol=0, atol=1e-9).any():
            return np.arange(len(slews)), np.arange(len(loads))
        return np.asarray(sub_grid["slew_index"], int), np.asarray(sub_grid["load_index"], int)

    def lookup(edge, quantity, slew, load):
        table = arrays[store.table_key(pattern.key, output, edge, quantity)]
        value = 0.0
        for index, weight in weights.items():
            rows, columns = held(index)
            value += weight * bilinear(slews[rows], loads[columns], table[index][np.ix_(rows, columns)], slew, load)
        if not np.isfinite(value):
            raise RunError(f"the store of {cell.name} has no {quantity} of {pattern.key}, {output}, input {edge} "
                           f"near {slew:.4g} ps and {load:.4g} fF at {corner.vdd:g} V: run 'ucell-droop models'")
        return value

    # iterate the stage's slews to the ring's own
    capacitance = stage_load_ff(manifest, cell)
    slew = {"rise": 50.0, "fall": 50.0}
    for _ in range(10):
        delays, outputs = {}, {}
        for edge in config.EDGES:
            out_edge = pattern.output_edge(output, edge)
            delays[edge] = lookup(edge, "delay_ps", slew[edge], capacitance[out_edge])
            outputs[out_edge] = lookup(edge, "slew_ps", slew[edge], capacitance[out_edge])
        slew = outputs
    return stages * (delays["rise"] + delays["fall"]), min(slew.values())


def stage_ports(cell, ports, source, target, power="vpwr", ground="vgnd"):
    """A ring stage's netlist ports in order: its ring input on source and output on target, side inputs
    tied to its own rails, any other output open, and supplies and bodies on its rails."""
    nodes = {pin: power if value else ground for pin, value in ring_pattern(cell).sides}
    nodes |= {cell.ring["input"]: source, cell.ring["output"]: target}
    nodes |= {output: f"open_{target}_{output}" for output in cell.outputs if output != cell.ring["output"]}
    nodes |= {"VPWR": power, "VPB": power, "VGND": ground, "VNB": ground}
    return " ".join(nodes[port] for port in ports)


def instances(cell, ports, taps):
    """Each stage's ports: ring input from the stage before, side inputs and supplies on its own taps."""
    stages = len(taps)
    return [{"index": index, "ports": stage_ports(cell, ports, f"s{index - 1}", f"s{index % stages}", *taps[index - 1])}
            for index in range(1, stages + 1)]


def render(cell, corner, case, period_ps, slew_ps, file, header=None, netlist=None, capacitance_f=0.0, stop_ps=None,
           stages=STAGES):
    """The ring deck on a rail case (or on ideal supplies), with the node names the measurement reads.

    It runs PERIODS + 2 estimated periods unless stop_ps is given."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(netlist, cell)
    resistors, probes = [], [f"s{index}" for index in range(stages)]
    if case == IDEAL:
        taps = [("supply", "0")] * stages
    else:
        row = rail.build(rail.load_case(case, cell, stages), rail.ohm_per_um(cell), capacitance_f)
        taps = [(f"vp{node}", f"vg{node}") for node in row.taps]
        for node in range(row.nodes):
            if row.forward[node] > 0:
                ohm = f"{1.0 / row.forward[node]:.6g}"
                resistors += [(f"P{node}", f"vp{node}", f"vp{node + 1}", ohm), (f"G{node}", f"vg{node}", f"vg{node + 1}", ohm)]
            if row.strap[node] > 0:
                ohm = f"{1.0 / row.strap[node]:.6g}"
                resistors += [(f"SP{node}", "supply", f"vp{node}", ohm), (f"SG{node}", "0", f"vg{node}", ohm)]
        probes += [f"vp{node}" for node in row.taps] + [f"vg{node}" for node in row.taps]
    step = max(slew_ps / 20.0, 0.05)
    return simulate._environment.get_template("ring.sp.j2").render(
        cell=cell.full_name, stages=stages, case=case, header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlist=str(netlist), resistors=resistors, instances=instances(cell, ports, taps),
        subckt=cell.full_name, start=(f"s{stages - 1}", "s0"), vdd=f"{corner.vdd:g}", step=f"{step:.4g}p",
        stop=f"{stop_ps or (PERIODS + 2) * period_ps:.6g}p", file=file, probes=probes), taps


def crossings(time, value, level):
    """Times at which value crosses level, each with its sense (+1 rising, -1 falling), interpolated."""
    above = value - level >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0 = (value - level)[index]
    v1 = (value - level)[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1), np.where(above[index + 1], 1, -1)


class ShortRun(RunError):
    """A ring run that ended before it made PERIODS periods."""

    def __init__(self, made):
        super().__init__(f"the ring made {made} periods, fewer than {PERIODS}")
        self.made = made


@dataclass
class Event:
    """One stage's input transition and the output edge it caused, times in ps."""

    stage: int
    input_edge: str
    t_in_ps: float
    t_out_ps: float
    input_slew_ps: float
    output_slew_ps: float


def _edges(time, value, power, ground):
    """Each edge of a node: 50% time, sense and 20-80% slew, levels taken from the local supplies."""
    swing = power - ground
    middle, sense = crossings(time, value - ground, 0.5 * swing)
    low, _ = crossings(time, value - ground, 0.2 * swing)
    high, _ = crossings(time, value - ground, 0.8 * swing)
    edges = []
    for moment, direction in zip(middle, sense):
        before_low = low[low <= moment]
        before_high = high[high <= moment]
        after_low = low[low > moment]
        after_high = high[high > moment]
        if direction > 0 and len(before_low) and len(after_high):
            edges.append((moment, "rise", after_high[0] - before_low[-1]))
        elif direction < 0 and len(before_high) and len(after_low):
            edges.append((moment, "fall", after_low[0] - before_high[-1]))
    return edges


def measure(time, nodes, taps, vdd):
    """Period, events and tap supplies of a ring run; time in s, nodes {name: volts}.

    The period is the mean over the last JUDGED periods of stage 1's rising output, and the run
    must hold PERIODS periods after its first edge. Tap figures are taken over those periods.
    """
    supplies = {}
    for power, ground in set(taps):
        supplies[(power, ground)] = (np.broadcast_to(nodes.get(power, vdd), time.shape),
                                     np.broadcast_to(nodes.get(ground, 0.0), time.shape))
    stages = len(taps)
    edges = {}
    for stage in range(stages):
        power, ground = supplies[taps[stage - 1 if stage else stages - 1]]
        edges[stage] = _edges(time, nodes[f"s{stage}"], power, ground)

    # period of stage 1's output, s1
    rising = [moment for moment, edge, _ in edges[1] if edge == "rise"]
    if len(rising) < PERIODS + 1:
        raise ShortRun(max(len(rising) - 1, 0))
    judged = np.diff(rising[-JUDGED - 1:])
    start, stop = rising[-JUDGED - 1], rising[-1]

    # pair each stage's input edge with the output edge that follows it
    events = []
    for stage in range(1, stages + 1):
        inputs, outputs = edges[stage - 1], edges[stage % stages]
        for moment, edge, slew in inputs:
            later = [(out_moment, out_slew) for out_moment, out_edge, out_slew in outputs
                     if out_moment > moment and out_edge != edge]
            if later:
                events.append(Event(stage, edge, moment * 1e12, later[0][0] * 1e12, slew * 1e12, later[0][1] * 1e12))

    # each tap's lowest and mean supply over the judged periods
    inside = (time >= start) & (time <= stop)
    tap_figures = []
    for stage, tap in enumerate(taps, 1):
        power, ground = supplies[tap]
        supply = (power - ground)[inside]
        mean = np.trapezoid(supply, time[inside]) / (time[inside][-1] - time[inside][0])
        tap_figures.append({"stage": stage, "min_v": float(supply.min()), "mean_v": float(mean)})
    return {"period_ps": float(judged.mean() * 1e12), "periods_ps": [float(value * 1e12) for value in judged],
            "window_ps": [start * 1e12, stop * 1e12], "events": [asdict(event) for event in events],
            "taps": tap_figures}


def rail_record(cell, case, stages=STAGES):
    """The rail case that a ring ran on, as read, or ideal supplies: a stored result keeps it."""
    if case == IDEAL:
        return {"case": IDEAL}
    row_case = rail.load_case(case, cell, stages)
    return {"case": row_case.name, "x_um": list(row_case.x_um), "width_um": row_case.width_um,
            "length_um": row_case.length_um, "straps": [[strap.at_um, strap.resistance_ohm] for strap in row_case.straps],
            "ohm_per_um": rail.ohm_per_um(cell)}


def run_spice(cell, corner, case, folder, header=None, netlist=None, log=print, stages=STAGES):
    """The whole ring in ngspice on a rail case or on ideal supplies: its measured figures.

    The run lasts PERIODS + 2 periods of the table estimate. A ring that its rail slows past that
    is run again for twice as long, at most RETRIES times.
    """
    manifest, arrays = store.load_char(cell.name, corner.name)
    period, slew = estimate(cell, corner, manifest, arrays, stages)
    folder = Path(folder)
    stop = (PERIODS + 2) * period
    for attempt in range(RETRIES + 1):
        text, taps = render(cell, corner, case, period, slew, "ring.raw", header, netlist, stop_ps=stop, stages=stages)
        (folder / "ring.raw").unlink(missing_ok=True)
        try:
            ngspice.run(text, folder, "ring")
        except RunError as error:
            raise RunError(f"the {rail.case_name(case)} ring of {cell.name} failed: {error}") from None
        vectors, _ = ngspice.read_raw(folder / "ring.raw")
        nodes = {name[2:-1]: values for name, values in vectors.items() if name.startswith("v(")}
        try:
            found = measure(vectors["time"], nodes, taps, corner.vdd)
            break
        except ShortRun as short:
            if attempt == RETRIES:
                raise RunError(f"the {rail.case_name(case)} ring of {cell.name} made {short.made} periods in "
                               f"{stop:.0f} ps, fewer than {PERIODS}, after {RETRIES} longer runs: its drop "
                               f"slowed it past the stop time") from None
            log(f"  the {rail.case_name(case)} ring of {cell.name} made {short.made} periods in {stop:.0f} ps; "
                f"running it for {2 * stop:.0f} ps")
            stop *= 2
    return {"cell": cell.name, "corner": corner.name, "case": rail.case_name(case), "vdd": corner.vdd,
            "stages": stages, "rail": rail_record(cell, case, stages)} | found


def ring_path(cell_name, case, build=None):
    return Path(build or BUILD) / "ring" / f"{cell_name}_{rail.case_name(case)}_spice.json"


def write_spice(cell, corner, case, build=None):
    """Run the cell's bench ring (its cells.toml stage count) and write build/ring/CELL_CASE_spice.json (CASE as
    rail.case_name files it). A run that fails or is interrupted removes the file, so that an older result is
    never taken for its own; an input error keeps it."""
    folder = Path(build or BUILD) / "runs" / f"ring_{cell.name}_{rail.case_name(case)}"
    path = ring_path(cell.name, case, build)
    try:
        found = run_spice(cell, corner, case, folder, stages=cell.ring["stages"])
        store.write_atomic(path, lambda temporary: temporary.write_text(json.dumps(found, indent=1) + "\n"))
    except UsageError:
        raise
    except BaseException:
        store.discard(path)
        raise
    return path, found


def load_spice(cell, case, build=None):
    """A stored ngspice ring, which must have been run on the rail case as it is now."""
    path = ring_path(cell.name, case, build)
    if not path.is_file():
        raise RunError(f"no ngspice ring of {cell.name} on {rail.case_name(case)} in {path.parent}: "
                       f"run 'ucell-droop ring-spice'")
    try:
        found = json.loads(path.read_text())
        found["period_ps"], found["events"], found["taps"], found["rail"]
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"the ring file {path} can't be read ({error!r})") from None
    if found["rail"] != json.loads(json.dumps(rail_record(cell, case, cell.ring["stages"]))):
        raise RunError(f"{path} was run on another version of the rail case {rail.case_name(case)}: "
                       f"run 'ucell-droop ring-spice {cell.name} --rail {case}' again")
    return found
