"""Ring stages timed between neighbours of their own kind"""

from dataclasses import replace
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, ring, store
from .config import BUILD, EDGES
from .errors import RunError
from .simulate import NETLIST, Store, _environment, stored_or_run_all

COUNT = 10  # the last drives nothing, three stages past the measured one
MEASURED = 7  # its input has passed six stages of its own kind, and the next stage loads it
CHECKED = 5  # the same edge two stages earlier, which must agree if the chain has settled
SETTLED_SHARE = 0.01
RAMP_PS = 80.0
T1_PS = 100.0
T2_PS = 2500.0
STOP_PS = 5000.0
STEP_PS = 1.0
QUANTITIES = ("chain_delay_ps", "chain_in_slew_ps", "chain_out_slew_ps")


def render(cell, corner, vdd, file, header=None, netlist=None):
    """A chain of COUNT ring stages at one supply; header and netlist default to the project's."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    stages = [{"index": index, "ports": ring.stage_ports(cell, ports, f"c{index - 1}", f"c{index}")}
              for index in range(1, COUNT + 1)]
    return _environment.get_template("chain.sp.j2").render(
        cell=cell.full_name, count=COUNT, header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlist=str(netlist), ramp=f"{RAMP_PS:g}p", t1=f"{T1_PS:g}p", t2=f"{T2_PS:g}p", stages=stages,
        subckt=cell.full_name, step=f"{STEP_PS:g}p", stop=f"{STOP_PS:g}p",
        runs=[{"vdd": f"{vdd:.6g}", "file": file}])


def stored(cell, corner, vdd, build=None):
    """Where the store keeps the raw chain of a cell at one supply."""
    raw = Store(cell, corner, Path(build or BUILD))
    return raw.path(raw.key(render(cell, corner, vdd, "result.raw", header=raw.header, netlist=NETLIST)))


def check_result(path):
    path = Path(path)
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, STOP_PS * 1e-12, path.name)
    for index in range(COUNT + 1):
        if f"v(c{index})" not in vectors:
            raise RunError(f"{path.name} has no v(c{index})")
    return vectors


def simulate(cell, corner, supplies, workers=None, build=None):
    """The raw chain at every supply, from the store or simulated into it, one ngspice process a supply."""
    return stored_or_run_all(cell, [(stored(cell, corner, vdd, build), lambda file, vdd=vdd: render(cell, corner, vdd, file),
                                     check_result, f"chain at {vdd:g} V") for vdd in supplies], workers, build)


def stage_edges(vectors, stage, vdd):
    """A stage's delay, input slew and output slew in ps, by its input's edge."""
    time = vectors["time"]
    found = {}
    for driver_rising, start in ((True, T1_PS * 1e-12), (False, T2_PS * 1e-12)):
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


def measure_chain(path, cell, vdd):
    """The measured stage's figures by input edge; a chain whose stages have not settled fails."""
    vectors = check_result(path)
    found, earlier = stage_edges(vectors, MEASURED, vdd), stage_edges(vectors, CHECKED, vdd)
    for edge in EDGES:
        for quantity in QUANTITIES:
            now, before = found[edge][quantity], earlier[edge][quantity]
            if abs(now - before) > SETTLED_SHARE * abs(now):
                raise RunError(f"{cell.name} chain at {vdd:g} V has not settled: {quantity} on a {edge} input is "
                               f"{before:.3f} ps at stage {CHECKED} and {now:.3f} ps at stage {MEASURED}")
    return found


class Neighbours:
    """The correction of a ring stage's table timing for its neighbours, at any supply inside the sweep.

    At each swept supply it is the stage's delay and output slew in a chain of its own kind, less the
    model's at the chain's own input slew and the next stage's pin capacitance. In between it is
    interpolated along supply; outside the sweep it is an error.
    """

    def __init__(self, cell, model, manifest, arrays):
        pattern = ring.ring_pattern(cell)
        output = cell.ring["output"]
        load = ring.stage_load_ff(manifest, cell)
        self.supplies = np.asarray(arrays["supply_v"], float)
        self.delay, self.slew = {}, {}
        for edge in EDGES:
            out_edge = pattern.output_edge(output, edge)
            chain = {}
            for quantity in QUANTITIES:
                key = store.table_key(pattern.key, output, edge, quantity)
                if key not in arrays:
                    raise RunError(f"the store of {cell.name} has no {key}: run 'ucell-droop models'")
                chain[quantity] = np.asarray(arrays[key], float)
            events = [model.predict(pattern.key, output, edge, slew, load[out_edge], vdd)
                      for slew, vdd in zip(chain["chain_in_slew_ps"], self.supplies)]
            self.delay[edge] = chain["chain_delay_ps"] - np.array([event.delay_ps for event in events])
            self.slew[edge] = chain["chain_out_slew_ps"] - np.array([event.slew_ps for event in events])

    def apply(self, edge, vdd, event, where=""):
        """The model's event with the correction at its supply added to its delay and slew."""
        if not self.supplies[0] - 1e-9 <= vdd <= self.supplies[-1] + 1e-9:
            raise RunError(f"{where}the effective supply {vdd:.4f} V is outside the swept "
                           f"{self.supplies[0]:g} to {self.supplies[-1]:g} V")
        return replace(event, delay_ps=event.delay_ps + float(np.interp(vdd, self.supplies, self.delay[edge])),
                       slew_ps=event.slew_ps + float(np.interp(vdd, self.supplies, self.slew[edge])))
