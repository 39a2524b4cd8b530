"""Pin capacitance as the reference drivers see it"""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, kit, measure, ngspice, ring, store
from .config import BUILD, EDGES
from .errors import RunError
from .simulate import NETLIST, Store, _environment, ramp_ps, stored_or_run_all
from .tables import bilinear

# One pin capacitance serves every driver. A weak driver (nand2_1) sees the receiver's charge as a load that
# hardly depends on the driver, its input slew or the receiver's load (clkinv_8 A falling: 17.3 to 17.9 fF
# behind nand2_1 or nand3_1). A strong driver alone into one pin is the fastest pair, where the same pin
# loads like 17.0 fF; at a fan-out of eight, with the timed receiver driving as much again, the side
# receivers' Miller charge comes late in the edge and slows it, and the pin loads like 23.2 fF. The
# written capacitance is the one that holds all three pairs closest in ratio.
@dataclass(frozen=True)
class Situation:
    """A reference driver's ring stage driving fanout copies of the pin, the timed copy on its first grid
    load or, when heavy, on the grid load nearest fanout times the pin's whole-swing capacitance; the other
    copies' outputs are on the first grid load."""

    driver: str
    fanout: int
    heavy: bool

    @property
    def name(self):
        return f"{self.fanout} {self.driver}" if self.fanout > 1 else self.driver


SITUATIONS = (Situation("nand2_1", 1, False), Situation("clkinv_8", 1, False), Situation("clkinv_8", 8, True))
DRIVERS = tuple(dict.fromkeys(situation.driver for situation in SITUATIONS))
START_PS = 100.0
GAP_PS = 2000.0
# a 1 ps step moved clkinv_8's pairs by under 0.05 ps against 0.2 ps, at a quarter of the run time
STEP_PS = 1.0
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


def heavy_load(loads, charges_fc, vdd, fanout):
    """The grid load nearest fanout times the pin's whole-swing capacitance, the larger of its two edges'
    charges over vdd, on a log scale."""
    loads = np.asarray(loads, float)
    charges = np.abs(np.asarray(charges_fc, float))
    if not (len(charges) and np.isfinite(charges).all() and charges.max() > 0.0):
        raise RunError(f"the pin's charge {list(charges_fc)} fC gives no whole-swing capacitance")
    target = fanout * charges.max() / vdd
    return float(loads[np.argmin(np.abs(np.log(loads / target)))])


def heavy_loads(cell, charges_fc, loads, vdd):
    """Each timed pattern's heavy load, {(pattern key, output): fF}, from its pin's charge on each edge at the
    reference point, {(pattern key, output): [fC, fC]}."""
    fanout = max(situation.fanout for situation in SITUATIONS if situation.heavy)
    return {(pattern.key, timed): heavy_load(loads, charges_fc[(pattern.key, timed)], vdd, fanout)
            for pattern, timed in timed_outputs(cell)}


def render(cell, situation, corner, pattern, timed, load_ff, side_ff, when, file, header=None, netlist=None,
           driver_netlist=None):
    """The receiver's related pin driven by a situation's reference driver together with fanout - 1 more copies
    of the same pin, the timed output of the first copy on load_ff and the others' on side_ff; header and
    netlists default to the project's models and extraction."""
    driver = config.get_cell(situation.driver)
    netlist = netlist or kit.netlist_path(cell)
    driver_netlist = driver_netlist or kit.netlist_path(driver)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    driver_ports = kit.netlist_ports(kit.netlist_path(driver) if driver_netlist == DRIVER_NETLIST else driver_netlist, driver)
    receivers = []
    for index in range(1, situation.fanout + 1):
        out = "out" if index == 1 else f"side{index}"
        nodes = {pin: "vpwr" if value else "vgnd" for pin, value in pattern.sides}
        nodes |= {pattern.pin: "pin"} | {output: out if output == timed else f"open{index}_{output}" for output in cell.outputs}
        nodes |= {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        receivers.append({"ports": " ".join(nodes[port] for port in ports), "out": out,
                          "load": f"{load_ff if index == 1 else side_ff:.6g}f"})
    return _environment.get_template("pin_load.sp.j2").render(
        cell=cell.full_name, pattern=f"{pattern.key}, {timed}", driver=driver.full_name, fanout=situation.fanout,
        header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlists=list(dict.fromkeys(map(str, (netlist, driver_netlist)))),
        tr=f"{when.ramp_ps:.3f}p", t1=f"{when.t1_ps:.3f}p", t2=f"{when.t2_ps:.3f}p",
        driver_ports=ring.stage_ports(driver, driver_ports, "in", "pin"), driver_subckt=driver.full_name,
        receivers=receivers, subckt=cell.full_name, step=f"{STEP_PS:g}p", stop=f"{when.stop_ps:.3f}p", file=file)


def timed_outputs(cell):
    """Every pattern of the cell with each output it times."""
    return [(pattern, output) for pattern in cell.patterns for output, _ in pattern.outputs]


def stored(cell, situation, corner, pattern, timed, load_ff, side_ff, when, build=None):
    """Where the store keeps a receiver's raw run in a situation; the driver's netlist enters the key."""
    raw = Store(cell, corner, Path(build or BUILD))
    digest = hashlib.sha256(kit.netlist_path(config.get_cell(situation.driver)).read_bytes()).hexdigest()
    text = render(cell, situation, corner, pattern, timed, load_ff, side_ff, when, "result.raw", header=raw.header,
                  netlist=NETLIST, driver_netlist=DRIVER_NETLIST)
    return raw.path(raw.key(f"{text}\n{digest}"))


def check_result(path, when):
    path = Path(path)
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, when.stop_ps * 1e-12, path.name)
    for name in ("v(in)", "v(pin)", "v(out)"):
        if name not in vectors:
            raise RunError(f"{path.name} has no {name}")
    return vectors


def runs(cell, heavy, first_ff):
    """Every pin load run of a cell: (situation, pattern, timed output, timed load); heavy gives each timed
    pattern's heavy load, {(pattern key, output): fF}."""
    return [(situation, pattern, timed, heavy[(pattern.key, timed)] if situation.heavy else first_ff)
            for pattern, timed in timed_outputs(cell) for situation in SITUATIONS]


def simulate(cell, corner, heavy, first_ff, when, workers=None, build=None):
    """The raw run of every timed pattern and output in every situation, from the store or simulated into it;
    when gives each driver's Times by name."""
    results = [(stored(cell, situation, corner, pattern, timed, load, first_ff, when[situation.driver], build),
                (lambda file, situation=situation, pattern=pattern, timed=timed, load=load:
                 render(cell, situation, corner, pattern, timed, load, first_ff, when[situation.driver], file)),
                lambda path, times=when[situation.driver]: check_result(path, times),
                f"pin load {pattern.key} {timed} behind {situation.name}")
               for situation, pattern, timed, load in runs(cell, heavy, first_ff)]
    return stored_or_run_all(cell, results, workers, build, "pin loads")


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


@dataclass(frozen=True)
class Pair:
    """One pair in ngspice and the tables that time it: the driver's row {loads, delays, slews} at its input
    slew, its fan-out of the pin, the receiver's delay at a slew (a function) and the pair's delay in ps."""

    loads: np.ndarray
    delays: np.ndarray
    slews: np.ndarray
    fanout: int
    receiver: object
    target: float

    def total(self, capacitance):
        """The tables' delay of the pair, with fanout copies of capacitance on the driver."""
        load = self.fanout * capacitance
        return float(np.interp(load, self.loads, self.delays)) + self.receiver(float(np.interp(load, self.loads, self.slews)))

    def error(self, capacitance):
        """The tables' delay against ngspice's, as a ratio less one."""
        return self.total(capacitance) / self.target - 1.0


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


def balanced(pairs, where=""):
    """The capacitance in fF whose largest error over the pairs, as a ratio, is least, with each pair's own
    match in fF and the least largest error.

    Every pair's error rises with the capacitance, so the least largest error lies between the smallest
    and the largest match, where the most negative error and the most positive one are equal and opposite."""
    if not pairs:
        raise RunError(f"{where}no pair to match")
    own = [matched(pair.loads, pair.delays, pair.slews, pair.receiver, pair.target, where) / pair.fanout for pair in pairs]
    low, high = min(own), max(own)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        errors = [pair.error(middle) for pair in pairs]
        low, high = (middle, high) if max(errors) + min(errors) < 0.0 else (low, middle)
    capacitance = 0.5 * (low + high)
    return capacitance, own, max(abs(pair.error(capacitance)) for pair in pairs)


def measure_cell(cell, corner, tables, first_ff, heavy, when, driver_rows, build=None, report=print):
    """Each input pin's rise and fall capacitance in fF: for every timed pattern and output, the capacitance
    that holds the pairs of every situation closest to ngspice (balanced), and the largest of them for each
    edge of the pin.

    tables are the receiver's at the corner's supply (store.at_supply); heavy is heavy_loads'; when and
    driver_rows give each driver's Times and {input edge: (loads, delays, slews)} at its input slew, by name."""
    found = {pin: {edge: [] for edge in EDGES} for pin in cell.inputs}
    for pattern, timed in timed_outputs(cell):
        pairs = {edge: [] for edge in EDGES}
        for situation in SITUATIONS:
            driver = config.get_cell(situation.driver)
            load = heavy[(pattern.key, timed)] if situation.heavy else first_ff
            path = stored(cell, situation, corner, pattern, timed, load, first_ff, when[situation.driver], build)
            if not path.is_file():
                raise RunError(f"no raw pin load run of {cell.name} {pattern.key}, {timed} behind {situation.name}: "
                               f"run 'ucell-droop simulate' first")
            driver_pattern = ring.ring_pattern(driver)
            for edge, target in pair_delays(path, cell, driver, pattern, timed, corner.vdd, when[situation.driver]).items():
                pin_edge = driver_pattern.output_edge(driver.ring["output"], edge)
                table = tables[store.table_key(pattern.key, timed, pin_edge, "delay_ps")]

                def receiver(slew, table=table, load=load):
                    return bilinear(tables["slew_ps"], tables["load_ff"], table, slew, load)

                loads, delays, slews = (np.asarray(values, float) for values in driver_rows[situation.driver][edge])
                pairs[pin_edge].append(Pair(loads, delays, slews, situation.fanout, receiver, target))
        for pin_edge, edge_pairs in pairs.items():
            where = f"{cell.name} {pattern.key}, {timed}, pin {pin_edge}: "
            capacitance, own, worst = balanced(edge_pairs, where)
            report(f"  {cell.name:10s} {pattern.key} {timed} pin {pin_edge}: "
                   + ", ".join(f"{value:.2f} fF behind {situation.name}" for value, situation in zip(own, SITUATIONS))
                   + f"; {capacitance:.3f} fF holds each pair within {100.0 * worst:.2f}%")
            found[pattern.pin][pin_edge].append(capacitance)
    missing = [f"{pin} {edge}" for pin, edges in found.items() for edge, values in edges.items() if not values]
    if missing:
        raise RunError(f"{cell.name}: no timed pattern gives the capacitance of {', '.join(missing)}")
    return {pin: {edge: max(values) for edge, values in edges.items()} for pin, edges in found.items()}
