"""Resistive supply rails of a row"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, kit
from .errors import RunError, UsageError

CASES = config.ROOT / "tests" / "cases" / "rails"
TOLERANCE_V = 1e-6
MOST_SWEEPS = 10_000
RELAXATION = 1.2


@dataclass(frozen=True)
class Strap:
    at_um: float  # along the rail; the row runs from 0 to its length
    resistance_ohm: float


@dataclass(frozen=True)
class Case:
    """A row of cells on its VPWR and VGND rails, with the straps that feed them."""

    name: str
    x_um: tuple  # left edge of each cell, in ring order
    width_um: float
    length_um: float
    straps: tuple

    @property
    def taps_um(self):
        return np.asarray(self.x_um) + self.width_um / 2.0


def case_path(name):
    path = Path(name)
    return path if path.suffix == ".toml" else CASES / f"{name}.toml"


def load_case(name, cell, stages):
    """A rail case for a row of `stages` copies of a cell; a bad case is an error that names it."""
    path = case_path(name)
    data = config.read_toml(path)
    width, _ = kit.cell_size(cell)
    where = f"rail case {path.stem}"

    # place the cells: abutted from 0 unless the case gives each left edge
    x_um = data.get("x_um")
    if x_um is None:
        x_um = [index * width for index in range(stages)]
    if not isinstance(x_um, list) or len(x_um) != stages:
        raise UsageError(f"{where}: x_um must give the left edge of each of the {stages} cells")
    length = data.get("length_um", stages * width)
    if not isinstance(length, (int, float)) or length <= 0:
        raise UsageError(f"{where}: the row's length_um must be positive, not {length}")
    for index, x in enumerate(x_um):
        if not isinstance(x, (int, float)) or x < -1e-9 or x + width > length + 1e-9:
            raise UsageError(f"{where}: cell {index + 1} at {x} um lies off the row (0 to {length:g} um)")
    order = sorted(range(stages), key=lambda index: x_um[index])
    for first, second in zip(order, order[1:]):
        if x_um[second] < x_um[first] + width - 1e-9:
            raise UsageError(f"{where}: cells {first + 1} and {second + 1} overlap")

    # read the straps
    straps = []
    ends = {"start": 0.0, "end": float(length)}
    for entry in data.get("strap", []):
        try:
            at = ends[entry["at"]] if "at" in entry else float(entry["at_um"])
            strap = Strap(at, float(entry["resistance_ohm"]))
        except (KeyError, TypeError, ValueError):
            raise UsageError(f"{where}: a strap needs at_um (or at = \"start\" or \"end\") and resistance_ohm") from None
        if strap.resistance_ohm <= 0:
            raise UsageError(f"{where}: the strap at {strap.at_um:g} um has a non-positive resistance")
        if 0 < strap.at_um < length and any(x < strap.at_um < x + width for x in x_um):
            raise UsageError(f"{where}: the strap at {strap.at_um:g} um lands inside a cell")
        straps.append(strap)
    if not straps:
        raise UsageError(f"{where} has no strap")
    return Case(path.stem, tuple(float(x) for x in x_um), width, float(length), tuple(straps))


@dataclass
class Rail:
    """Nodes along the two rails: the cells' taps and the straps, joined by met1 between them.

    Each node has a conductance to the next, a conductance to its supply through a strap (or none)
    and the capacitance between VPWR and VGND of the cell that taps it (or none).
    """

    positions_um: np.ndarray
    taps: np.ndarray  # node of each cell, in ring order
    forward: np.ndarray  # S, from each node to the next; the last is 0
    strap: np.ndarray  # S, to the supply
    capacitance: np.ndarray  # F, between the rails at each node

    @property
    def nodes(self):
        return len(self.positions_um)


def ohm_per_um(cell):
    """The rail's resistance per micron: the kit's met1 sheet resistance over the cell's rail width."""
    return kit.sheet_resistance(cell) / kit.rail_width(cell)


def build(case, resistance_per_um, capacitance_f):
    """The rail of a case, each tap carrying the capacitance given for its cell."""
    positions = sorted(set(np.round(case.taps_um, 9)) | {round(strap.at_um, 9) for strap in case.straps})
    positions = np.array(positions)
    taps = np.array([int(np.argmin(np.abs(positions - x))) for x in case.taps_um])
    forward = np.zeros(len(positions))
    gaps = np.diff(positions)
    if np.any(gaps <= 0):
        raise UsageError(f"rail case {case.name}: two nodes share a position")
    forward[:-1] = 1.0 / (resistance_per_um * gaps)
    strap = np.zeros(len(positions))
    for entry in case.straps:
        strap[int(np.argmin(np.abs(positions - entry.at_um)))] += 1.0 / entry.resistance_ohm
    capacitance = np.zeros(len(positions))
    np.add.at(capacitance, taps, np.broadcast_to(np.asarray(capacitance_f, float), taps.shape))
    return Rail(positions, taps, forward, strap, capacitance)


def place(steps, step_s, edges_s, current_a):
    """A binned waveform as the mean current in each time step of [0, steps * step_s], charge kept."""
    running = np.concatenate([[0.0], np.cumsum(current_a * np.diff(edges_s))])
    grid = np.arange(steps + 1) * step_s
    return np.diff(np.interp(grid, edges_s, running, left=0.0, right=running[-1])) / step_s


def system(rail, step_s):
    """The backward Euler node equations of both rails, unknowns [VPWR nodes, VGND nodes]."""
    nodes = rail.nodes
    storage = rail.capacitance / step_s
    chain = np.diag(rail.strap + storage + rail.forward + np.concatenate([[0.0], rail.forward[:-1]]))
    chain -= np.diag(rail.forward[:-1], 1) + np.diag(rail.forward[:-1], -1)
    matrix = np.zeros((2 * nodes, 2 * nodes))
    matrix[:nodes, :nodes] = matrix[nodes:, nodes:] = chain
    matrix[:nodes, nodes:] = matrix[nodes:, :nodes] = -np.diag(storage)
    if np.any(np.diag(matrix) <= 0):
        raise UsageError("a rail node is connected to nothing")
    return matrix


def groups(rail, strong=0.1):
    """Each node's group: nodes joined by met1 of at least `strong` times the best joint's conductance."""
    joined = rail.forward[:-1] >= strong * np.max(rail.forward[:-1], initial=0.0)
    return np.concatenate([[0], np.cumsum(~joined)])


def coarse_basis(rail):
    """A shift, a tilt and a bow along the rail of each group of strongly joined nodes, on each rail."""
    nodes = rail.nodes
    member = groups(rail)
    columns = []
    for group in range(int(member[-1]) + 1):
        inside = member == group
        positions = rail.positions_um[inside]
        shapes = [np.ones(inside.sum())]
        if len(positions) > 1:
            scaled = (positions - positions.mean()) / np.ptp(positions)
            shapes.append(scaled)
        if len(positions) > 2:
            shapes.append(scaled ** 2 - np.mean(scaled ** 2))
        for shape in shapes:
            for offset in (0, nodes):
                column = np.zeros(2 * nodes)
                column[offset + np.flatnonzero(inside)] = shape
                columns.append(column)
    return np.array(columns).T


def solve(rail, step_s, vpwr_a, vgnd_a, vdd, relaxation=RELAXATION, most_sweeps=MOST_SWEEPS):
    """VPWR and VGND at every node and step, by backward Euler and Gauss-Seidel with over-relaxation.

    vpwr_a and vgnd_a are (nodes, steps): the current each node's cell draws from VPWR and returns
    into VGND over each step. The rails are at rest at first, and each step starts from the step
    before, carried on at its own rate. A sweep updates the nodes in red-black order, VPWR's even
    nodes with VGND's odd ones, and then corrects the shift, tilt and bow of each group of strongly
    joined nodes on each rail. Without that correction a row fed through a long rail moves as a
    whole by a few per cent of a sweep's change, and a step stopped at 1 uV of change was still
    100 uV from the direct solution. A step stops when no node moves by more than TOLERANCE_V in a
    sweep, and one that takes more than most_sweeps fails.
    """
    nodes, steps = vpwr_a.shape
    matrix = system(rail, step_s)
    diagonal = np.diag(matrix)
    storage = rail.capacitance / step_s
    basis = coarse_basis(rail)
    correction = basis @ np.linalg.solve(basis.T @ matrix @ basis, basis.T)
    even = np.arange(nodes) % 2 == 0
    red = np.concatenate([even, ~even])
    state = np.concatenate([np.full(nodes, float(vdd)), np.zeros(nodes)])
    before = state.copy()
    result = np.empty((2 * nodes, steps))

    for step in range(steps):
        history = state[:nodes] - state[nodes:]
        right = np.concatenate([rail.strap * vdd + storage * history - vpwr_a[:, step],
                                -storage * history + vgnd_a[:, step]])

        # start from the last step carried on at its own rate
        state, before = 2.0 * state - before, state
        for sweep in range(1, most_sweeps + 2):
            if sweep > most_sweeps:
                raise RunError(f"the rail did not settle at step {step} ({step * step_s * 1e12:.4g} ps) after "
                               f"{most_sweeps} sweeps; the last sweep moved a node by {change:.3g} V")
            change = 0.0

            # relax the red nodes, then the black ones
            for colour in (red, ~red):
                moved = relaxation * (right - matrix @ state) / diagonal * colour
                state += moved
                change = max(change, float(np.abs(moved).max()))

            # correct each group's shift, tilt and bow on each rail
            shift = correction @ (right - matrix @ state)
            state += shift
            change = max(change, float(np.abs(shift).max()))
            if change <= TOLERANCE_V:
                break
        result[:, step] = state
    return result[:nodes], result[nodes:]
