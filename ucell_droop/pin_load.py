"""Pin capacitance as a reference driver sees it"""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, ring, store
from .config import BUILD, EDGES
from .errors import RunError
from .simulate import NETLIST, Store, _environment, ramp_ps, stored_or_run_all
from .tables import bilinear

# The reference driver is nand2_1's ring stage, A switching with B high. A weak driver sees the
# receiver's charge as a load that hardly depends on the driver, its input slew or the receiver's load
# (clkinv_8 A falling: 17.3 to 17.9 fF behind nand2_1 or nand3_1 from 20 to 760 ps and 0.5 to 10 fF),
# where behind clkinv_8 itself it moves from 16.7 to 19.7 fF.
DRIVER = "nand2_1"
START_PS = 100.0
GAP_PS = 2000.0
STEP_PS = 0.2
DRIVER_NETLIST = "DRIVER_NETLIST"
BISECTIONS = 60


@dataclass(frozen=True)
class Times:
    """The driver's input ramp (ps, full swing) and when it rises, falls and the run stops."""

    ramp_ps: float
    gap_ps: float

    @property
    def t1_ps(self):
        return START_PS

    @property
    def t2_ps(self):
        return START_PS + self.ramp_ps + self.gap_ps

    @property
    def stop_ps(self):
        return self.t2_ps + self.ramp_ps + self.gap_ps


def times(slew_ps, least_ps):
    """The deck's times for the driver's input slew, with the receiver's settling floor (grid.settle_floor)
    added to the gap eight times, as the pattern transient adds it."""
    return Times(ramp_ps(slew_ps), GAP_PS + 8.0 * least_ps)


def render(cell, driver, corner, pattern, timed, load_ff, when, file, header=None, netlist=None, driver_netlist=None):
    """The receiver's related pin driven by the reference driver, its side inputs on the rails and its timed
    output on the load; header and netlists default to the project's models and extraction."""
    netlist = netlist or kit.netlist_path(cell)
    driver_netlist = driver_netlist or kit.netlist_path(driver)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    driver_ports = kit.netlist_ports(kit.netlist_path(driver) if driver_netlist == DRIVER_NETLIST else driver_netlist, driver)
    nodes = {pin: "vpwr" if value else "vgnd" for pin, value in pattern.sides}
    nodes |= {pattern.pin: "pin"} | {output: "out" if output == timed else f"open_{output}" for output in cell.outputs}
    nodes |= {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return _environment.get_template("pin_load.sp.j2").render(
        cell=cell.full_name, pattern=f"{pattern.key}, {timed}", driver=driver.full_name,
        header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlists=list(dict.fromkeys(map(str, (netlist, driver_netlist)))),
        tr=f"{when.ramp_ps:.3f}p", t1=f"{when.t1_ps:.3f}p", t2=f"{when.t2_ps:.3f}p",
        driver_ports=ring.stage_ports(driver, driver_ports, "in", "pin"), driver_subckt=driver.full_name,
        ports=" ".join(nodes[port] for port in ports), subckt=cell.full_name, load=f"{load_ff:.6g}f",
        step=f"{STEP_PS:g}p", stop=f"{when.stop_ps:.3f}p", file=file)


def timed_outputs(cell):
    """Every pattern of the cell with each output it times."""
    return [(pattern, output) for pattern in cell.patterns for output, _ in pattern.outputs]


def stored(cell, driver, corner, pattern, timed, load_ff, when, build=None):
    """Where the store keeps a receiver's raw run behind the driver; the driver's netlist enters the key."""
    raw = Store(cell, corner, Path(build or BUILD))
    digest = hashlib.sha256(kit.netlist_path(driver).read_bytes()).hexdigest()
    text = render(cell, driver, corner, pattern, timed, load_ff, when, "result.raw", header=raw.header, netlist=NETLIST,
                  driver_netlist=DRIVER_NETLIST)
    return raw.path(raw.key(f"{text}\n{digest}"))


def check_result(path, when):
    path = Path(path)
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, when.stop_ps * 1e-12, path.name)
    for name in ("v(in)", "v(pin)", "v(out)"):
        if name not in vectors:
            raise RunError(f"{path.name} has no {name}")
    return vectors


def simulate(cell, driver, corner, load_ff, when, workers=None, build=None):
    """The raw run of every timed pattern and output behind the driver, from the store or simulated into it."""
    results = [(stored(cell, driver, corner, pattern, timed, load_ff, when, build),
                (lambda file, pattern=pattern, timed=timed: render(cell, driver, corner, pattern, timed, load_ff, when, file)),
                lambda path: check_result(path, when), f"pin load {pattern.key} {timed}")
               for pattern, timed in timed_outputs(cell)]
    return stored_or_run_all(cell, results, workers, build)


def pair_delays(path, cell, driver, pattern, timed, vdd, when):
    """The driver and the receiver together, from the driver's input 50% crossing to the timed output's,
    in ps, by the driver's input edge; the pin and the output must have reached their rails by each
    window's end."""
    vectors = check_result(path, when)
    time = vectors["time"]
    driver_pattern = ring.ring_pattern(driver)
    found = {}
    for edge, start, stop in (("rise", when.t1_ps, when.t2_ps), ("fall", when.t2_ps, when.stop_ps)):
        start, stop = start * 1e-12, stop * 1e-12
        pin_edge = driver_pattern.output_edge(driver.ring["output"], edge)
        out_edge = pattern.output_edge(timed, pin_edge)
        for name, sense in (("v(pin)", pin_edge), ("v(out)", out_edge)):
            final = float(np.interp(stop, time, vectors[name]))
            if abs(final - (vdd if sense == "rise" else 0.0)) > measure.SETTLED * vdd:
                raise RunError(f"{path.name}: {name} of {cell.name} {pattern.key}, {timed} ends at {final:.4g} V "
                               f"after the driver's input {edge}")
        t_in = measure.crossing(time, vectors["v(in)"], 0.5 * vdd, edge == "rise", start)
        t_out = measure.crossing(time, vectors["v(out)"], 0.5 * vdd, out_edge == "rise", start)
        found[edge] = (t_out - t_in) * 1e12
    return found


def matched(loads, delays, slews, receiver, target, where=""):
    """The capacitance in fF at which the driver's delay into it, interpolated along its loads, and the
    receiver's delay at the driver's output slew there add up to target (ps).

    receiver(slew_ps) is the receiver's delay. The sum rises with the capacitance; a target outside the
    driver's loads is an error, never an extrapolation."""
    loads, delays, slews = (np.asarray(values, float) for values in (loads, delays, slews))
    if not (np.isfinite(loads).all() and np.isfinite(delays).all() and np.isfinite(slews).all()):
        raise RunError(f"{where}the driver's delays or slews are not finite at every load")

    def total(load):
        return float(np.interp(load, loads, delays)) + receiver(float(np.interp(load, loads, slews)))

    low, high = float(loads[0]), float(loads[-1])
    ends = total(low), total(high)
    if not np.isfinite(ends).all() or not ends[0] <= target <= ends[1]:
        raise RunError(f"{where}the pair takes {target:.2f} ps, outside the {ends[0]:.2f} to {ends[1]:.2f} ps that the "
                       f"driver's loads {low:g} to {high:g} fF give")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if total(middle) < target else (low, middle)
    return 0.5 * (low + high)


def measure_cell(cell, driver, corner, tables, load_ff, when, driver_rows, build=None):
    """Each input pin's rise and fall capacitance in fF: for every timed pattern and output, the capacitance
    at which the driver's tables and the receiver's own time the pair as ngspice does, and the largest of
    them for each edge of the pin.

    tables are the receiver's at the corner's supply (store.at_supply); driver_rows are the driver's
    {input edge: (loads, delays, slews)} at its input slew."""
    driver_pattern = ring.ring_pattern(driver)
    found = {pin: {edge: [] for edge in EDGES} for pin in cell.inputs}
    for pattern, timed in timed_outputs(cell):
        path = stored(cell, driver, corner, pattern, timed, load_ff, when, build)
        if not path.is_file():
            raise RunError(f"no raw pin load run of {cell.name} {pattern.key}, {timed}: run 'ucell-droop simulate' first")
        for edge, target in pair_delays(path, cell, driver, pattern, timed, corner.vdd, when).items():
            pin_edge = driver_pattern.output_edge(driver.ring["output"], edge)
            table = tables[store.table_key(pattern.key, timed, pin_edge, "delay_ps")]

            def receiver(slew, table=table):
                return bilinear(tables["slew_ps"], tables["load_ff"], table, slew, load_ff)

            found[pattern.pin][pin_edge].append(matched(*driver_rows[edge], receiver, target,
                                                        f"{cell.name} {pattern.key}, {timed}, pin {pin_edge}: "))
    missing = [f"{pin} {edge}" for pin, edges in found.items() for edge, values in edges.items() if not values]
    if missing:
        raise RunError(f"{cell.name}: no timed pattern gives the capacitance of {', '.join(missing)}")
    return {pin: {edge: max(values) for edge, values in edges.items()} for pin, edges in found.items()}
