"""Supply capacitance of idle cells"""

import math
from pathlib import Path

from . import kit, ngspice
from .config import BUILD, when_text
from .errors import RunError
from .measure import integral, settled_current
from .simulate import NETLIST, Store, _environment, _nodes, stored_or_run

STEP = 0.010  # V, the rise of VPWR
T1 = 200e-12  # s, start of the supply ramp
RAMP = 10e-12  # s
STOP = 2.2e-9  # s
TIME_STEP = 1e-12  # s
SPAN = 100e-12  # s, over which each leakage level is averaged
LEVEL = 1e-6  # V, by which a supply may miss its level in the raw file


def render(cell, corner, file, header=None, netlist=None):
    """The supply step deck; header and netlist default to the project's models and extraction."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    states = []
    for index, state in enumerate(cell.states()):
        rails = {"VPWR": f"vpwr{index}", "VGND": f"vgnd{index}"}
        names = {pin: rails["VPWR" if value else "VGND"] for pin, value in state.items()}
        names |= {output: f"out{index}_{output}" for output in cell.outputs} | rails
        states.append({"index": index, "label": when_text(state), "ports": _nodes(cell, ports, names)})
    return _environment.get_template("supply_cap.sp.j2").render(
        cell=cell.full_name, header=(header or kit.model_header(corner, cell.kit)).rstrip(), netlist=str(netlist),
        states=states, subckt=cell.full_name, file=file, step=f"{STEP:g}", t1=f"{T1 * 1e12:g}p",
        ramp=f"{RAMP * 1e12:g}p", stop=f"{STOP * 1e12:g}p", time_step=f"{TIME_STEP * 1e12:g}p")


def check_result(path, cell):
    """The vectors of a result that reads whole, reaches its stop time and holds every state."""
    path = Path(path)
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, STOP, path.name)
    for index, state in enumerate(cell.states()):
        for name in (f"v(vpwr{index})", f"i(vpwr{index})"):
            if name not in vectors:
                raise RunError(f"{path.name} has no {name} of input state {index} ({when_text(state)})")
    return vectors


def stored(cell, corner, build=None):
    """Where the store keeps the raw supply step of a cell."""
    store = Store(cell, corner, Path(build or BUILD))
    return store.path(store.key(render(cell, corner, "result.raw", header=store.header, netlist=NETLIST)))


def simulate(cell, corner, build=None):
    """The raw supply step of every input state, from the store or simulated into it."""
    return stored_or_run(cell, stored(cell, corner, build), lambda file: render(cell, corner, file),
                         lambda path: check_result(path, cell), "supply capacitance", build)


def measure(path, cell, vdd):
    """VPWR to VGND capacitance in fF of each input state, from the charge of the supply step."""
    path = Path(path)
    vectors = check_result(path, cell)
    time = vectors["time"]
    middle = T1 + RAMP / 2.0
    capacitances = []
    for index, state in enumerate(cell.states()):
        label = f"{cell.name} {when_text(state)}"

        # check that the supply steps from vdd by exactly the step
        supply = vectors[f"v(vpwr{index})"]
        before, after = supply[0], supply[-1]
        if abs(before - vdd) > LEVEL or abs(after - before - STEP) > LEVEL:
            raise RunError(f"{path.name}: the supply of {label} steps from {before:.6g} V to {after:.6g} V, "
                           f"not from {vdd:.6g} V by {STEP:g} V")

        # read the leakage before the ramp and at the end
        current = -vectors[f"i(vpwr{index})"]
        leakage_before = settled_current(time, current, T1, SPAN)
        leakage_after = settled_current(time, current, STOP, SPAN)

        # The leakage changes with the supply, so the level before the step is taken off up to the
        # ramp's middle and the level after it from there on. The extra leakage at the higher supply
        # is a conductance, and charging it to the capacitance would grow with the window's length.
        charge = integral(time, current, T1 - SPAN, STOP)
        charge -= leakage_before * (middle - T1 + SPAN) + leakage_after * (STOP - middle)

        # divide by the step
        capacitance = charge / STEP * 1e15
        if not math.isfinite(capacitance) or capacitance <= 0.0:
            raise RunError(f"{path.name}: the supply capacitance of {label} is {capacitance:.4g} fF")
        capacitances.append(capacitance)
    return capacitances
