"""Ring stages timed between neighbours of their own kind"""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, ring, store
from .config import BUILD, EDGES
from .errors import RunError
from .model import charge, combine, rebin
from .simulate import NETLIST, Store, _environment, ramp_ps, stored_or_run_all

COUNT = 10  # the last drives nothing, three stages past the measured one
MEASURED = 7  # its input has passed six stages of its own kind, and the next stage loads it
CHECKED = 5  # the same edge two stages earlier, which must agree if the chain has settled
SETTLED_SHARE = 0.01
RAMP_PS = 80.0
T1_PS = 100.0
T2_PS = 2500.0
STOP_PS = 5000.0
# Of a stage's delay at 1.80 V at the reference point, for the chain's real loads and slews and its slower
# stages at lower supplies; a chain whose edges have not passed by the next fails its measurement.
STAGE_MARGIN = 1.5


@dataclass(frozen=True)
class Window:
    """When the first stage's input rises (t1) and falls (t2), and when the run stops, in ps."""

    t1_ps: float = T1_PS
    t2_ps: float = T2_PS
    stop_ps: float = STOP_PS


def window(stage_ps):
    """The chain's times for a stage of stage_ps: each edge has COUNT stages of STAGE_MARGIN times that
    to pass the chain before the next comes; never shorter than the default."""
    passage = float(np.ceil(RAMP_PS + COUNT * STAGE_MARGIN * stage_ps))
    if T1_PS + passage <= T2_PS:
        return Window()
    return Window(T1_PS, T1_PS + passage, T1_PS + 2 * passage)
STEP_PS = 1.0
QUANTITIES = ("chain_delay_ps", "chain_in_slew_ps", "chain_out_slew_ps")
CURRENTS = {"chain_i_vpwr_ua": "i_vpwr_ua", "chain_i_vgnd_ua": "i_vgnd_ua"}
SPAN = "chain_span_ps"
LEAKAGE_PS = 20.0
CORRECTION_STEP_PS = 1.0  # the rail's time step (droop.STEP_PS): nothing finer reaches the rail


def render(cell, corner, vdd, file, header=None, netlist=None, times=Window()):
    """A chain of COUNT ring stages at one supply; header and netlist default to the project's."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    stages = [{"index": index, "ports": ring.stage_ports(cell, ports, f"c{index - 1}", f"c{index}",
                                                         *(("vpwr_m", "vgnd_m") if index == MEASURED else ()))}
              for index in range(1, COUNT + 1)]
    return _environment.get_template("chain.sp.j2").render(
        cell=cell.full_name, count=COUNT, header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlist=str(netlist), ramp=f"{RAMP_PS:g}p", t1=f"{times.t1_ps:g}p", t2=f"{times.t2_ps:g}p", stages=stages,
        subckt=cell.full_name, step=f"{STEP_PS:g}p", stop=f"{times.stop_ps:g}p",
        runs=[{"vdd": f"{vdd:.6g}", "file": file}])


def stored(cell, corner, vdd, build=None, times=Window()):
    """Where the store keeps the raw chain of a cell at one supply."""
    raw = Store(cell, corner, Path(build or BUILD))
    return raw.path(raw.key(render(cell, corner, vdd, "result.raw", header=raw.header, netlist=NETLIST, times=times)))


def check_result(path, times=Window()):
    path = Path(path)
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, times.stop_ps * 1e-12, path.name)
    for name in [f"v(c{index})" for index in range(COUNT + 1)] + ["i(vpwrm)", "i(vgndm)"]:
        if name not in vectors:
            raise RunError(f"{path.name} has no {name}")
    return vectors


def simulate(cell, corner, supplies, workers=None, build=None, times=Window()):
    """The raw chain at every supply, from the store or simulated into it, one ngspice process a supply."""
    return stored_or_run_all(cell, [(stored(cell, corner, vdd, build, times),
                                     lambda file, vdd=vdd: render(cell, corner, vdd, file, times=times),
                                     lambda path: check_result(path, times), f"chain at {vdd:g} V")
                                    for vdd in supplies], workers, build)


def stage_edges(vectors, stage, vdd, times=Window()):
    """A stage's delay, input slew and output slew in ps, by its input's edge."""
    time = vectors["time"]
    found = {}
    for driver_rising, start in ((True, times.t1_ps * 1e-12), (False, times.t2_ps * 1e-12)):
        # every stage inverts
        rising = driver_rising == (stage % 2 == 1)
        source, target = vectors[f"v(c{stage - 1})"], vectors[f"v(c{stage})"]
        t_in = measure.crossing(time, source, 0.5 * vdd, rising, start)
        t_out = measure.crossing(time, target, 0.5 * vdd, not rising, t_in)
        found["rise" if rising else "fall"] = {
            "chain_delay_ps": (t_out - t_in) * 1e12,
            "chain_in_slew_ps": measure.transition(time, source, vdd, rising, start) * 1e12,
            "chain_out_slew_ps": measure.transition(time, target, vdd, not rising, start) * 1e12}
    return found


def stage_currents(vectors, stage, vdd, times=Window()):
    """The measured stage's supply currents by its input's edge, each less the leakage of the state that
    the edge leaves: the span in ps from the input's 50% crossing and the mean VPWR and VGND current in
    uA in each bin of measure.bin_edges over it.

    A span starts a whole input ramp before the crossing, because the ring's own input edge leans in
    earlier than a ramp of the same slew, and ends when both supplies' charges have settled.
    """
    time = vectors["time"]
    supplies = (-vectors["i(vpwrm)"], vectors["i(vgndm)"])
    found = {}
    for driver_rising, start, stop in ((True, times.t1_ps, times.t2_ps), (False, times.t2_ps, times.stop_ps)):
        start, stop = start * 1e-12, stop * 1e-12
        rising = driver_rising == (stage % 2 == 1)
        source = vectors[f"v(c{stage - 1})"]
        t_in = measure.crossing(time, source, 0.5 * vdd, rising, start)
        ramp = ramp_ps(measure.transition(time, source, vdd, rising, start) * 1e12) * 1e-12
        leakage = [measure.settled_current(time, current, stop, LEAKAGE_PS * 1e-12) for current in supplies]
        end = max(measure.charge_settled(time, current - level, t_in - ramp, stop)
                  for current, level in zip(supplies, leakage))
        first, last = -ramp, max(end - t_in, ramp * (1 + 1e-6))
        edges = t_in + measure.bin_edges(first, last)
        found["rise" if rising else "fall"] = {SPAN: np.array([first, last]) * 1e12} | {
            name: measure.binned(time, current - level, edges) * 1e6
            for name, current, level in zip(CURRENTS, supplies, leakage)}
    return found


def measure_chain(path, cell, vdd, times=Window()):
    """The measured stage's figures and supply currents by input edge; a chain whose stages have not
    settled fails."""
    vectors = check_result(path, times)
    found, earlier = stage_edges(vectors, MEASURED, vdd, times), stage_edges(vectors, CHECKED, vdd, times)
    for edge in EDGES:
        for quantity in QUANTITIES:
            now, before = found[edge][quantity], earlier[edge][quantity]
            if abs(now - before) > SETTLED_SHARE * abs(now):
                raise RunError(f"{cell.name} chain at {vdd:g} V has not settled: {quantity} on a {edge} input is "
                               f"{before:.3f} ps at stage {CHECKED} and {now:.3f} ps at stage {MEASURED}")
    currents = stage_currents(vectors, MEASURED, vdd, times)
    return {edge: found[edge] | currents[edge] for edge in EDGES}


def difference(grid, chain_edges, chain_current, event_edges, event_current):
    """The chain's binned current less the model's, as mean currents in the bins of grid."""
    return rebin(chain_edges, chain_current, grid) - rebin(event_edges, event_current, grid)


def add(edges, current, grid, extra):
    """A binned waveform with a second one, on bins that hold the edges of both."""
    return combine([(edges, current, 1.0), (grid, extra, 1.0)])


class Neighbours:
    """The correction of a ring stage's model for its neighbours, at any supply inside the sweep.

    At each swept supply it is the stage's delay, output slew and supply currents in a chain of its own
    kind, less the model's at the chain's own input slew and the next stage's pin capacitance. The
    currents differ for three reasons that a ramp into a capacitor leaves out: the ring's input edge,
    the next stage's own charge, and the side inputs, which the chain ties to the stage's own supplies
    as a ring does and the characterisation holds on sources of their own. A current's correction is
    the difference of the two binned waveforms on bins of CORRECTION_STEP_PS. In between the swept
    supplies it is interpolated along supply; outside the sweep it is an error.
    """

    def __init__(self, cell, model, manifest, arrays):
        pattern = ring.ring_pattern(cell)
        output = cell.ring["output"]
        load = ring.stage_load_ff(manifest, cell)
        self.supplies = np.asarray(arrays["supply_v"], float)
        self.delay, self.slew, self.grid, self.currents = {}, {}, {}, {}
        for edge in EDGES:
            out_edge = pattern.output_edge(output, edge)
            chain = {}
            for quantity in QUANTITIES + tuple(CURRENTS) + (SPAN,):
                key = store.table_key(pattern.key, output, edge, quantity)
                if key not in arrays:
                    raise store.lacking(arrays, key, f"the store of {cell.name}")
                chain[quantity] = np.asarray(arrays[key], float)
            events = [model.predict(pattern.key, output, edge, slew, load[out_edge], vdd)
                      for slew, vdd in zip(chain["chain_in_slew_ps"], self.supplies)]
            self.delay[edge] = chain["chain_delay_ps"] - np.array([event.delay_ps for event in events])
            self.slew[edge] = chain["chain_out_slew_ps"] - np.array([event.slew_ps for event in events])

            # one grid of bins for every supply, over the chain's spans and the model's
            bins = [measure.bin_edges(*span) for span in chain[SPAN]]
            first = min(min(edges[0], event.vpwr_edges_ps[0], event.vgnd_edges_ps[0]) for edges, event in zip(bins, events))
            last = max(max(edges[-1], event.vpwr_edges_ps[-1], event.vgnd_edges_ps[-1]) for edges, event in zip(bins, events))
            count = int(np.ceil((last - first) / CORRECTION_STEP_PS))
            self.grid[edge] = first + CORRECTION_STEP_PS * np.arange(count + 1)
            self.currents[edge] = {
                current: np.array([difference(self.grid[edge], edges, measured, *event_current(event, current))
                                   for edges, measured, event in zip(bins, chain[name], events)])
                for name, current in CURRENTS.items()}

    def _inside(self, vdd, where):
        """A supply inside the sweep, brought onto it where rounding put it just outside."""
        if not self.supplies[0] - 1e-9 <= vdd <= self.supplies[-1] + 1e-9:
            raise RunError(f"{where}the effective supply {vdd:.4f} V is outside the swept "
                           f"{self.supplies[0]:g} to {self.supplies[-1]:g} V")
        return min(max(vdd, self.supplies[0]), self.supplies[-1])

    def timing(self, edge, vdd, delay_ps, slew_ps, where=""):
        """A delay and output slew with the correction at its supply added."""
        vdd = self._inside(vdd, where)
        return (delay_ps + float(np.interp(vdd, self.supplies, self.delay[edge])),
                slew_ps + float(np.interp(vdd, self.supplies, self.slew[edge])))

    def apply(self, edge, vdd, event, where=""):
        """The model's event with the correction at its supply added to its delay, slew, currents and
        charges."""
        delay, slew = self.timing(edge, vdd, event.delay_ps, event.slew_ps, where)
        vdd = self._inside(vdd, where)
        low = min(int(np.searchsorted(self.supplies, vdd, side="right")) - 1, len(self.supplies) - 2)
        share = (vdd - self.supplies[low]) / (self.supplies[low + 1] - self.supplies[low])
        grid = self.grid[edge]
        found = {}
        for current in CURRENTS.values():
            extra = (1 - share) * self.currents[edge][current][low] + share * self.currents[edge][current][low + 1]
            edges, values = add(*event_current(event, current), grid, extra)
            supply = current.split("_")[1]
            found |= {f"{supply}_edges_ps": edges, current: values,
                      f"q_{supply}_fc": getattr(event, f"q_{supply}_fc") + charge(grid, extra)}
        return replace(event, delay_ps=delay, slew_ps=slew, **found)


def event_current(event, current):
    """An event's bin edges and binned current of one supply ('i_vpwr_ua' or 'i_vgnd_ua')."""
    supply = current.split("_")[1]
    return getattr(event, f"{supply}_edges_ps"), getattr(event, current)
