"""Resistive supply rails of a row"""

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from . import config, kit
from .errors import RunError, UsageError

CASES = config.ROOT / "tests" / "cases" / "rails"
TOLERANCE_V = 1e-6
MOST_SWEEPS = 10_000
RELAXATION = 1.2
MOST_STRAPS = 20_000
DENSE_UNKNOWNS = 400
CASE_KEYS = ("x_um", "length_um", "strap")
STRAP_KEYS = ("at_um", "at", "resistance_ohm")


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


def named_by_path(name):
    """A case given as a file: a name with a suffix or a folder part. A committed case is named bare."""
    return bool(Path(name).suffix) or "/" in str(name)


def case_path(name):
    return Path(name) if named_by_path(name) else CASES / f"{name}.toml"


def case_name(name):
    """The name that a case's results are filed under: a committed case's own name, or a case file's stem
    and the first 8 hex digits of the SHA-256 of its resolved path, joined by a dot.

    A bare name with a dot would be read as a file, so a case file's results can never be filed under a
    committed case's name (mine/far.toml is not far)."""
    if not named_by_path(name):
        return str(name)
    path = Path(name).resolve()
    return f"{path.stem}.{hashlib.sha256(str(path).encode()).hexdigest()[:8]}"


def _number(value, where, key, positive=False):
    """A finite number from a case (a positive one where asked); anything else names the key."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        kind = "a finite positive number" if positive else "a finite number"
        raise UsageError(f"{where}: {key} must be {kind}, not {value!r}")
    return float(value)


def _keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise UsageError(f"{where}: unknown key {', '.join(unknown)} (a case takes {', '.join(allowed)})")


def load_case(name, cell, stages):
    """A rail case for a row of `stages` copies of a cell; a bad case is an error that names it."""
    path = case_path(name)
    data = config.read_toml(path)
    width, _ = kit.cell_size(cell)
    where = f"rail case {path.stem}"
    _keys(data, CASE_KEYS, where)

    # place the cells: abutted from 0 unless the case gives each left edge
    x_um = data.get("x_um")
    if x_um is None:
        x_um = [index * width for index in range(stages)]
    if not isinstance(x_um, list) or len(x_um) != stages:
        raise UsageError(f"{where}: x_um must give the left edge of each of the {stages} cells")
    x_um = [_number(x, where, f"x_um[{index}]") for index, x in enumerate(x_um)]
    length = _number(data.get("length_um", stages * width), where, "length_um", positive=True)
    for index, x in enumerate(x_um):
        if x < -1e-9 or x + width > length + 1e-9:
            raise UsageError(f"{where}: cell {index + 1} at {x} um lies off the row (0 to {length:g} um)")
    order = sorted(range(stages), key=lambda index: x_um[index])
    for first, second in zip(order, order[1:]):
        if x_um[second] < x_um[first] + width - 1e-9:
            raise UsageError(f"{where}: cells {first + 1} and {second + 1} overlap")

    # read the straps
    entries = data.get("strap", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UsageError(f"{where}: strap must be a list of [[strap]] tables, not {entries!r}")
    if len(entries) > MOST_STRAPS:
        raise UsageError(f"{where} has {len(entries)} straps, more than {MOST_STRAPS}")
    straps = []
    ends = {"start": 0.0, "end": length}
    for number, entry in enumerate(entries, 1):
        named = f"{where}, strap {number}"
        _keys(entry, STRAP_KEYS, named)
        if ("at" in entry) == ("at_um" in entry):
            raise UsageError(f"{named}: give at_um or at (\"start\" or \"end\"), exactly one")
        if "at" in entry and entry["at"] not in ends:
            raise UsageError(f"{named}: at must be \"start\" or \"end\", not {entry['at']!r}")
        if "resistance_ohm" not in entry:
            raise UsageError(f"{named}: no resistance_ohm")
        at = ends[entry["at"]] if "at" in entry else _number(entry["at_um"], named, "at_um")
        strap = Strap(at, _number(entry["resistance_ohm"], named, "resistance_ohm", positive=True))
        if 0 < strap.at_um < length and any(x < strap.at_um < x + width for x in x_um):
            raise UsageError(f"{where}: the strap at {strap.at_um:g} um lands inside a cell")
        straps.append(strap)
    if not straps:
        raise UsageError(f"{where} has no strap")
    return Case(path.stem, tuple(x_um), width, length, tuple(straps))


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
    """The backward Euler node equations of both rails, unknowns [VPWR nodes, VGND nodes], as a sparse
    matrix: each rail is a chain, and the two are joined only through each node's capacitance."""
    storage = rail.capacitance / step_s
    diagonal = rail.strap + storage + rail.forward + np.concatenate([[0.0], rail.forward[:-1]])
    if np.any(diagonal <= 0):
        raise UsageError("a rail node is connected to nothing")
    chain = scipy.sparse.diags([-rail.forward[:-1], diagonal, -rail.forward[:-1]], [-1, 0, 1])
    joint = scipy.sparse.diags(-storage)
    return scipy.sparse.bmat([[chain, joint], [joint, chain]], format="csr")


def groups(rail, strong=0.1):
    """Each node's group: nodes joined by met1 of at least `strong` times the best joint's conductance."""
    joined = rail.forward[:-1] >= strong * np.max(rail.forward[:-1], initial=0.0)
    return np.concatenate([[0], np.cumsum(~joined)])


def coarse_basis(rail):
    """A shift, a tilt and a bow along the rail of each group of strongly joined nodes, on each rail,
    as a sparse matrix with one column for each shape of each group on each rail."""
    nodes = rail.nodes
    member = groups(rail)
    count = np.bincount(member)
    first = np.concatenate([[0], np.cumsum(count)[:-1]])
    positions = rail.positions_um
    mean = np.bincount(member, positions) / count
    span = np.maximum.reduceat(positions, first) - np.minimum.reduceat(positions, first)
    scaled = np.where(count[member] > 1, (positions - mean[member]) / np.where(span > 0, span, 1.0)[member], 0.0)
    square = scaled ** 2
    bow = square - (np.bincount(member, square) / count)[member]

    # a group of one node has a shift, of two a shift and a tilt, of more all three
    shapes = np.minimum(count, 3)
    column0 = np.concatenate([[0], np.cumsum(shapes)[:-1]])
    rows, columns, values = [], [], []
    for order, shape in enumerate((np.ones(nodes), scaled, bow)):
        has = shapes[member] > order
        for side in (0, 1):
            rows.append(np.flatnonzero(has) + side * nodes)
            columns.append(2 * (column0[member[has]] + order) + side)
            values.append(shape[has])
    return scipy.sparse.csc_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                                   shape=(2 * nodes, 2 * int(shapes.sum())))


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

    The matrix, the groups' shapes and the factored system of those shapes are all sparse, so a
    sweep's time and memory grow linearly with the nodes.
    """
    nodes, steps = vpwr_a.shape
    matrix = system(rail, step_s)
    diagonal = matrix.diagonal()
    storage = rail.capacitance / step_s
    basis = coarse_basis(rail)
    coarse = scipy.sparse.linalg.splu((basis.T @ matrix @ basis).tocsc())

    # A short row is faster as dense arrays, whose products cost a few microseconds where a sparse
    # product costs tens; a long one stays sparse, so that it grows linearly.
    if 2 * nodes <= DENSE_UNKNOWNS:
        dense = matrix.toarray()
        correction = basis @ coarse.solve(basis.T.toarray())

        def multiply(vector):
            return dense @ vector

        def correct(residual):
            return correction @ residual
    else:
        transposed = basis.T.tocsr()

        def multiply(vector):
            return matrix @ vector

        def correct(residual):
            return basis @ coarse.solve(transposed @ residual)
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
                moved = relaxation * (right - multiply(state)) / diagonal * colour
                state += moved
                change = max(change, float(np.abs(moved).max()))

            # correct each group's shift, tilt and bow on each rail
            shift = correct(right - multiply(state))
            state += shift
            change = max(change, float(np.abs(shift).max()))
            if change <= TOLERANCE_V:
                break
        result[:, step] = state
    return result[:nodes], result[nodes:]
