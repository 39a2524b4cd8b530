"""Resistive supply rails of a row"""

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import lapack

from . import config, kit
from .errors import RunError, UsageError

CASES = config.ROOT / "tests" / "cases" / "rails"
TOLERANCE_V = 1e-6
MOST_SWEEPS = 100
CHUNK_STEPS = 512
MOST_STRAPS = 20_000
CASE_KEYS = ("x_um", "length_um", "strap")
STRAP_KEYS = ("at_um", "at", "every_cells", "resistance_ohm")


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
        if sum(key in entry for key in ("at", "at_um", "every_cells")) != 1:
            raise UsageError(f"{named}: give at_um, at (\"start\" or \"end\") or every_cells, exactly one")
        if "at" in entry and entry["at"] not in ends:
            raise UsageError(f"{named}: at must be \"start\" or \"end\", not {entry['at']!r}")
        if "resistance_ohm" not in entry:
            raise UsageError(f"{named}: no resistance_ohm")
        resistance = _number(entry["resistance_ohm"], named, "resistance_ohm", positive=True)

        # a pitch in cells puts a strap at the left edge of every every_cells-th cell along the row
        if "every_cells" in entry:
            every = entry["every_cells"]
            if isinstance(every, bool) or not isinstance(every, int) or every < 1:
                raise UsageError(f"{named}: every_cells must be a whole number from 1, not {every!r}")
            places = [x_um[order[index]] for index in range(every, stages, every)]
        else:
            places = [ends[entry["at"]] if "at" in entry else _number(entry["at_um"], named, "at_um")]
        for at in places:
            if 0 < at < length and any(x + 1e-9 < at < x + width - 1e-9 for x in x_um):
                raise UsageError(f"{where}: the strap at {at:g} um lands inside a cell")
            straps.append(Strap(at, resistance))
    if not straps:
        raise UsageError(f"{where} has no strap")
    if len(straps) > MOST_STRAPS:
        raise UsageError(f"{where} has {len(straps)} straps, more than {MOST_STRAPS}")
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


class Chain:
    """A chain of conductances, each node also held to a fixed level, as a tridiagonal matrix factored once.

    diagonal is each node's total conductance and joints the conductance from each node to the next.
    Vectors run along the last axis, so an array of steps by nodes holds one vector a step."""

    def __init__(self, diagonal, joints, what):
        self.diagonal = np.asarray(diagonal, float)
        self.joints = np.asarray(joints, float)
        factored_diagonal, factored_joints, info = lapack.dpttrf(self.diagonal, -self.joints)
        if info != 0:
            raise UsageError(f"{what} can't be factored: a part of the rail is connected to no supply")
        self.factored = (factored_diagonal, factored_joints)

    def times(self, values, out=None):
        """The matrix times each vector, into out when it is given."""
        product = np.multiply(values, self.diagonal, out=out)
        scratch = values[..., 1:] * self.joints
        product[..., :-1] -= scratch
        np.multiply(values[..., :-1], self.joints, out=scratch)
        product[..., 1:] -= scratch
        return product

    def solve(self, right, overwrite=False):
        """The matrix's inverse applied to each vector; with overwrite, written into right (an array of
        floats), which is returned."""
        found, info = lapack.dpttrs(*self.factored, np.asarray(right, float).T, overwrite_b=int(overwrite))
        if info != 0:
            raise RunError(f"the factored rail chain could not be applied (LAPACK dpttrs info {info})")
        if overwrite and not np.shares_memory(found, right):
            right[...] = found.T
        return right if overwrite else found.T


class Solver:
    """VPWR and VGND at every node, step after step, by backward Euler and the first-order iteration.

    Each sweep adds to the node voltages the residual of the node equations taken through an approximate
    inverse of their matrix. Both rails share one chain of rail resistors and straps and meet only through
    each tap's capacitance, so their sum obeys the chain alone and their difference the chain with twice
    each tap's storage conductance on its diagonal. The approximate inverse is those two chains, factored
    once a pass, so the first sweep lands on the solution to rounding and the check confirms it. The sum
    has no memory, so its sweeps take every step of a chunk at once, and the difference goes step by step.

    A step stops once its residual, taken to volts through the factored chains, is under TOLERANCE_V at
    every node of both rails, and a step that is still over it after most_sweeps fails.
    """

    def __init__(self, rail, step_s, vdd, most_sweeps=MOST_SWEEPS):
        storage = 2.0 * rail.capacitance / step_s
        diagonal = rail.strap + rail.forward + np.concatenate([[0.0], rail.forward[:-1]])
        if np.any(diagonal <= 0):
            raise UsageError("a rail node is connected to nothing")
        self.sum = Chain(diagonal, rail.forward[:-1], "the rails' sum")
        self.difference = Chain(diagonal + storage, rail.forward[:-1], "the rails' difference")
        self.storage = storage
        self.feed = rail.strap * float(vdd)
        self.step_s = step_s
        self.most_sweeps = most_sweeps
        self.held = np.full(rail.nodes, float(vdd))  # VPWR less VGND after the last step solved
        self.done = 0  # steps solved
        self.sweeps = 0  # the most sweeps that any step took
        self.buffers = {}

    def buffer(self, name, shape):
        """A work array kept from chunk to chunk, since a fresh one of this size costs more in page faults
        than the arithmetic done on it."""
        kept = self.buffers.get(name)
        if kept is None or kept.shape[0] < shape[0]:
            kept = self.buffers[name] = np.empty(shape)
        return kept[:shape[0]]

    def residual_v(self, total, apart, before, sum_right, difference_right):
        """Each step's residual in volts through the factored chains: the most that a sweep would move a
        node of either rail. Arrays are steps by nodes.

        The inverse of a chain of conductances has no negative entry, so its largest row sum, its inverse
        applied to ones, bounds how far it takes any residual. A step whose bound is under the limit needs
        no solve, and only the others are taken through the chains exactly."""
        over_sum = self.sum.times(total, out=self.buffer("over_sum", total.shape))
        np.subtract(sum_right, over_sum, out=over_sum)
        over_apart = self.difference.times(apart, out=self.buffer("over_apart", apart.shape))
        np.subtract(difference_right, over_apart, out=over_apart)
        over_apart += self.storage * before
        ones = np.ones(total.shape[1])
        bound = 0.5 * (np.max(self.sum.solve(ones)) * np.max(np.abs(over_sum), axis=1)
                       + np.max(self.difference.solve(ones)) * np.max(np.abs(over_apart), axis=1))
        residual = np.where(bound < TOLERANCE_V, bound, np.nan)
        open_steps = np.flatnonzero(~(bound < TOLERANCE_V))
        if len(open_steps):
            moved = np.abs(self.sum.solve(over_sum[open_steps])) + np.abs(self.difference.solve(over_apart[open_steps]))
            residual[open_steps] = 0.5 * np.max(moved, axis=1)
        return residual

    def advance(self, vpwr_a, vgnd_a):
        """The next steps under each node's VPWR draw and VGND return (steps by nodes, amperes): VPWR and
        VGND at every node after each of them, steps by nodes, in arrays that the next advance reuses."""
        shape = np.shape(vpwr_a)
        steps = shape[0]
        sum_right = np.subtract(self.feed, vpwr_a, out=self.buffer("sum_right", shape))
        sum_right += vgnd_a
        difference_right = np.subtract(self.feed, vpwr_a, out=self.buffer("difference_right", shape))
        difference_right -= vgnd_a
        total = self.buffer("total", shape)
        apart = self.buffer("apart", shape)
        apart.fill(0.0)
        first = 0  # the first step not yet settled
        for sweep in range(1, self.most_sweeps + 1):
            # sweep the sum of every open step at once
            if sweep > 1:
                total[first:] += self.sum.solve(sum_right[first:] - self.sum.times(total[first:]))
            else:
                total[:] = sum_right
                self.sum.solve(total, overwrite=True)

            # sweep the difference step by step, since each step starts from the one before
            previous = apart[first - 1] if first else self.held
            for step in range(first, steps):
                right = difference_right[step] + self.storage * previous
                if sweep > 1:
                    right -= self.difference.times(apart[step])
                apart[step] += self.difference.solve(right, overwrite=True)
                previous = apart[step]

            # check every open step
            before = self.buffer("before", shape)
            before[0] = self.held
            before[1:] = apart[:-1]
            residual = self.residual_v(total[first:], apart[first:], before[first:], sum_right[first:],
                                       difference_right[first:])
            over = np.flatnonzero(~(residual < TOLERANCE_V))
            self.sweeps = max(self.sweeps, sweep)
            if not len(over):
                break
            first += int(over[0])
            last_residual = float(residual[over[0]])
        else:
            step = self.done + first
            raise RunError(f"the rail did not settle at step {step} ({step * self.step_s * 1e12:.6g} ps) in "
                           f"{self.most_sweeps} sweeps: its residual is {last_residual:.4g} V through the factored "
                           f"chains, over the {TOLERANCE_V:g} V limit")
        self.held = apart[-1].copy()
        self.done += steps

        # turn the sum and the difference into VPWR and VGND in place
        total += apart
        apart *= -2.0
        apart += total
        total *= 0.5
        apart *= 0.5
        return total, apart
