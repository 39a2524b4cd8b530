"""Project configuration"""

import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UsageError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
EDGES = ("rise", "fall")

# Each supply pin and the supply that it sits on; the body pins follow their rails.
RAILS = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}


def rail_voltage(pin, vdd):
    return vdd if RAILS[pin] == "VPWR" else 0.0


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(sense, input_edge):
    """The output's edge for an input edge, by the arc's sense (+1 or -1)."""
    return input_edge if sense > 0 else other_edge(input_edge)


def when_text(assignment):
    """A side state or input state, {pin: 0 or 1} or its items, in Liberty's syntax."""
    items = assignment.items() if isinstance(assignment, dict) else assignment
    return "&".join(pin if value else f"!{pin}" for pin, value in items)


@dataclass(frozen=True)
class Pattern:
    """One related pin and one assignment of the other inputs."""

    pin: str
    sides: tuple  # ((name, 0 or 1), ...) in input order
    outputs: tuple  # ((output, sense), ...) for outputs that follow the pin; sense +1 or -1

    @property
    def switching(self):
        return bool(self.outputs)

    @property
    def key(self):
        return f"{self.pin}:{self.when()}" if self.sides else self.pin

    def when(self):
        """The side state in Liberty's syntax, or an empty string."""
        return when_text(self.sides)

    def output_edge(self, output, input_edge):
        """The edge of an output for a rising or falling related pin."""
        return output_edge(dict(self.outputs)[output], input_edge)


@dataclass
class Cell:
    name: str
    prefix: str
    inputs: list
    function: dict
    patterns: list = field(default_factory=list)
    quiet: list = field(default_factory=list)  # transitions that switch no output
    ring: dict = field(default_factory=dict)
    kit: str = ""

    @property
    def full_name(self):
        return self.prefix + self.name

    @property
    def outputs(self):
        return list(self.function)

    def evaluate(self, output, state):
        """The output's logic value for a {pin: 0 or 1} state."""
        return evaluate(self.function[output], state)

    def states(self):
        """Every input state, as {pin: value}, in binary order of the inputs."""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def pattern(self, key):
        for pattern in self.patterns + self.quiet:
            if pattern.key == key:
                return pattern
        raise UsageError(f"cell {self.name} has no input pattern {key}")

    def require_ring(self):
        """A cell that a ring command takes must have a ring in cells.toml."""
        if not self.ring:
            raise UsageError(f"{self.name} has no ring in cells.toml, so it has no chain, ring or playback")

    def arcs(self):
        """Every arc name that an exclusion may give: PIN-OUTPUT/EDGE and PIN/quiet."""
        names = {f"{pattern.pin}-{output}/{edge}" for pattern in self.patterns
                 for output, _ in pattern.outputs for edge in EDGES}
        return names | {f"{pattern.pin}/quiet" for pattern in self.quiet}


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*|[01])|([!&|^()]))")


def evaluate(expression, state):
    """Evaluate a Liberty function (! & ^ | and parentheses, binding in that order) on {pin: 0 or 1}."""
    tokens, position = [], 0
    while expression[position:].strip():
        match = _TOKEN.match(expression, position)
        if not match:
            raise UsageError(f"can't read the function {expression!r} at {expression[position:]!r}")
        tokens.append(match[1] or match[2])
        position = match.end()
    tokens.append("")

    def take(expected=None):
        token = tokens.pop(0)
        if expected is not None and token != expected:
            raise UsageError(f"can't read the function {expression!r}: expected {expected!r}")
        return token

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token and token[0].isalpha() or token.startswith("_"):
            if token not in state:
                raise UsageError(f"the function {expression!r} names {token}, which is not an input")
            return int(state[token])
        raise UsageError(f"can't read the function {expression!r}")

    def both():
        value = unary()
        while tokens[0] == "&":
            take()
            value &= unary()
        return value

    def differ():
        value = both()
        while tokens[0] == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while tokens[0] == "|":
            take()
            value |= differ()
        return value

    value = either()
    if tokens != [""]:
        raise UsageError(f"can't read the function {expression!r}: {tokens[0]!r} left over")
    return value


def derive_patterns(inputs, function):
    """Input patterns (an output follows the pin) and quiet transitions (none does)."""
    patterns, quiet = [], []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            sides = tuple(zip(others, values))
            low = dict(sides) | {pin: 0}
            high = dict(sides) | {pin: 1}
            outputs = []
            for output, expression in function.items():
                before, after = evaluate(expression, low), evaluate(expression, high)
                if before != after:
                    outputs.append((output, 1 if after > before else -1))
            target = patterns if outputs else quiet
            target.append(Pattern(pin, sides, tuple(outputs)))
    return patterns, quiet


def read_toml(path):
    """A TOML file's table; a missing or garbled file is bad input."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UsageError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"can't read {path}: {error}") from None


def _entry(table, key, kind, where):
    """table[key], which must be of the given type."""
    if key not in table:
        raise UsageError(f"{where} has no '{key}'")
    value = table[key]
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise UsageError(f"{where}: '{key}' is not a {getattr(kind, '__name__', 'value')}")
    return value


MOST_RING_STAGES = 1001


def _cell(entry, library, path, number):
    """One [[cell]] entry, checked, with its derived patterns."""
    where = f"{path.name}: [[cell]] {entry.get('name', f'number {number}')}"
    name = _entry(entry, "name", str, where)
    inputs = _entry(entry, "inputs", list, where)
    function = _entry(entry, "function", dict, where)
    count = _entry(entry, "patterns", int, where)
    if not inputs or not all(isinstance(pin, str) and pin for pin in inputs) or len(set(inputs)) != len(inputs):
        raise UsageError(f"{where}: 'inputs' must be distinct pin names")
    if not function or not all(isinstance(value, str) for value in function.values()):
        raise UsageError(f"{where}: 'function' must give each output an expression")
    patterns, quiet = derive_patterns(inputs, function)
    if len(patterns) != count:
        raise UsageError(f"{name}: the function gives {len(patterns)} input patterns, {path.name} says {count}")

    # A cell that can't form a ring of its own (a buffer) has none, and no chain, ring or playback.
    if "ring" not in entry:
        return Cell(name, library["prefix"], list(inputs), dict(function), patterns, quiet, {}, library["kit"])
    ring = _entry(entry, "ring", dict, where)
    for key, kind in (("input", str), ("output", str), ("sides", dict), ("stages", int)):
        _entry(ring, key, kind, f"{where} ring")
    if not 3 <= ring["stages"] <= MOST_RING_STAGES or ring["stages"] % 2 == 0:
        raise UsageError(f"{where} ring: 'stages' must be an odd number from 3 to {MOST_RING_STAGES}, not {ring['stages']}")

    # check the ring's pins, and that its stage inverts
    if ring["input"] not in inputs:
        raise UsageError(f"{where} ring: input {ring['input']} is not an input of {name} ({', '.join(inputs)})")
    if ring["output"] not in function:
        raise UsageError(f"{where} ring: output {ring['output']} is not an output of {name} ({', '.join(function)})")
    others = [pin for pin in inputs if pin != ring["input"]]
    for pin, value in ring["sides"].items():
        if pin not in inputs:
            raise UsageError(f"{where} ring: side {pin} is not an input of {name} ({', '.join(inputs)})")
        if pin == ring["input"]:
            raise UsageError(f"{where} ring: side {pin} is the ring's own input")
        if value not in (0, 1):
            raise UsageError(f"{where} ring: side {pin} must be 0 or 1, not {value!r}")
    missing = [pin for pin in others if pin not in ring["sides"]]
    if missing:
        raise UsageError(f"{where} ring: sides gives no value for {', '.join(missing)}")
    sides = tuple((pin, int(ring["sides"][pin])) for pin in others)
    stage = next(pattern for pattern in patterns + quiet if pattern.pin == ring["input"] and pattern.sides == sides)
    if dict(stage.outputs).get(ring["output"], 0) >= 0:
        raise UsageError(f"{where} ring: the stage {stage.key} does not invert {ring['output']}, "
                         f"so a ring of it would not oscillate")
    return Cell(name, library["prefix"], list(inputs), dict(function), patterns, quiet, dict(ring), library["kit"])


def load_cells(path=None):
    """The cells of cells.toml, with their derived patterns; every key is checked."""
    path = Path(path or ROOT / "cells.toml")
    data = read_toml(path)
    library = _entry(data, "library", dict, path.name)
    for key, kind in (("kit", str), ("prefix", str), ("characterised", list), ("supplies_v", list)):
        _entry(library, key, kind, f"{path.name} [library]")
        if kind is str and not library[key].strip():
            raise UsageError(f"{path.name} [library]: '{key}' is empty")
    supplies = library["supplies_v"]
    if (not supplies or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                                for value in supplies) or any(b <= a for a, b in zip(supplies, supplies[1:]))):
        raise UsageError(f"{path.name} [library]: 'supplies_v' must rise strictly from a positive value")
    _entry(_entry(data, "seeds", dict, path.name), "unseen", int, f"{path.name} [seeds]")

    # derive every cell's patterns
    cells = {}
    for number, entry in enumerate(_entry(data, "cell", list, path.name), 1):
        cell = _cell(entry, library, path, number)
        if cell.name in cells:
            raise UsageError(f"{path.name}: cell {cell.name} stands twice")
        cells[cell.name] = cell
    for name in library["characterised"]:
        if name not in cells:
            raise UsageError(f"{path.name} [library]: characterised cell {name} has no [[cell]] entry")
    load_exclusions(data, cells, path)
    load_found_points(data, cells, path)
    return data, cells


def load_exclusions(data, cells, path=None):
    """Declared exclusions: {(cell, arc): entry}; arc is PIN-OUTPUT/EDGE, PIN/quiet or *."""
    where = Path(path or ROOT / "cells.toml").name
    entries = data.get("exclude", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UsageError(f"{where}: 'exclude' must be a list of [[exclude]] tables, not {entries!r}")
    found = {}
    for number, entry in enumerate(entries, 1):
        for key in ("cell", "arc", "error", "reason"):
            value = entry.get(key, "")
            if not isinstance(value, str):
                raise UsageError(f"{where}: [[exclude]] entry {number}: '{key}' must be a string, not {value!r}")
            if not value.strip():
                raise UsageError(f"{where}: [[exclude]] entry {number} has no {key}")
        cell = cells.get(entry["cell"])
        if cell is None:
            raise UsageError(f"{where}: [[exclude]] names cell {entry['cell']}, which has no [[cell]] entry")
        if entry["arc"] != "*" and entry["arc"] not in cell.arcs():
            raise UsageError(f"{where}: [[exclude]] names arc {entry['arc']}, which {cell.name} does not have "
                             f"({', '.join(sorted(cell.arcs()))})")
        found[(entry["cell"], entry["arc"])] = entry
    return found


def supplies(data, corner):
    """The swept supplies in V; the corner's own supply must be one of them."""
    values = [float(value) for value in data["library"]["supplies_v"]]
    if not any(abs(value - corner.vdd) < 1e-9 for value in values):
        raise UsageError(f"cells.toml [library] supplies_v ({', '.join(f'{v:g}' for v in values)} V) "
                         f"does not hold the supply of {corner.name} ({corner.vdd:g} V)")
    return values


def get_cell(name, path=None):
    data, cells = load_cells(path)
    short = name.removeprefix(data["library"]["prefix"])
    if short not in cells:
        raise UsageError(f"cell {name} is not in cells.toml")
    return cells[short]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=None):
    """The corners of the specification's limits file."""
    path = Path(path or ROOT / "signoff" / "ucell.limits.toml")
    corners = {}
    for entry in read_toml(path).get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise UsageError(f"{path}: a corner can't be read ({error!r})") from None
    return corners


def load_limits(path=None):
    path = Path(path or ROOT / "signoff" / "ucell.limits.toml")
    return _entry(read_toml(path), "limits", dict, path.name)


def load_grids(path=None):
    """{cell: {"slew_ps", "load_ff", "last_load_ff", "met", "least_slew_ps", "least_delay_ps"}} from grids.toml;
    a grid without least_slew_ps or least_delay_ps has none (0)."""
    path = Path(path or ROOT / "grids.toml")
    if not path.exists():
        raise UsageError(f"{path} is missing: run 'ucell-droop grid' first")
    grids = {}
    for name, entry in read_toml(path).items():
        if not isinstance(entry, dict):
            raise UsageError(f"{path}: the grid of {name} is not a table")
        missing = [key for key in ("slew_ps", "load_ff", "last_load_ff", "met") if key not in entry]
        if missing:
            raise UsageError(f"{path}: the grid of {name} has no {', '.join(missing)}")

        # check the axes by type first, because every comparison with a NaN is false
        for axis in ("slew_ps", "load_ff"):
            values = entry[axis]
            if not isinstance(values, list) or not all(_finite(value) for value in values):
                raise UsageError(f"{path}: {name} {axis} must be a list of finite numbers, not {values!r}")
            if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
                raise UsageError(f"{path}: {name} {axis} must rise strictly from a positive value")

        # check the single figures
        last = entry["last_load_ff"]
        if not _finite(last) or last <= 0:
            raise UsageError(f"{path}: {name} last_load_ff must be a finite positive number, not {last!r}")
        for key in ("least_slew_ps", "least_delay_ps"):
            value = entry.get(key, 0.0)
            if not _finite(value) or value < 0:
                raise UsageError(f"{path}: {name} {key} must be a finite number of 0 or more, not {value!r}")
        if not isinstance(entry["met"], bool):
            raise UsageError(f"{path}: {name} met must be true or false, not {entry['met']!r}")
        grids[name] = {"slew_ps": [float(value) for value in entry["slew_ps"]],
                       "load_ff": [float(value) for value in entry["load_ff"]],
                       "last_load_ff": float(last), "met": entry["met"],
                       "least_slew_ps": float(entry.get("least_slew_ps", 0.0)),
                       "least_delay_ps": float(entry.get("least_delay_ps", 0.0))}
    return grids


def _finite(value):
    """A TOML number that is neither nan nor inf, both of which TOML reads as floats."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and abs(value) < float("inf")


def grid_of(cell, path=None):
    grids = load_grids(path)
    if cell.name not in grids:
        raise UsageError(f"grids.toml has no grid for {cell.name}: run 'ucell-droop grid {cell.name}'")
    return grids[cell.name]


FOUND_POINT_KEYS = {"cell": str, "pattern": str, "output": str, "edge": str, "slew_ps": float, "load_ff": float,
                    "vdd": float, "found": str}


def load_found_points(data, cells, path=None):
    """Points that a draw outside the unseen bench found past a limit, which the cell's bench runs as
    its own ([[unseen_point]] of cells.toml): {cell: [entry, ...]}, each checked against the cell's
    patterns and the sweep."""
    where = Path(path or ROOT / "cells.toml").name
    entries = data.get("unseen_point", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UsageError(f"{where}: 'unseen_point' must be a list of [[unseen_point]] tables")
    supplies = [float(value) for value in data["library"]["supplies_v"]]
    found = {}
    for number, entry in enumerate(entries, 1):
        label = f"{where}: [[unseen_point]] {number}"
        unknown = sorted(set(entry) - set(FOUND_POINT_KEYS))
        if unknown:
            raise UsageError(f"{label}: unknown key {unknown[0]}")
        for key, kind in FOUND_POINT_KEYS.items():
            value = _entry(entry, key, (int, float) if kind is float else kind, label)
            if kind is float and not (math.isfinite(value) and value > 0):
                raise UsageError(f"{label}: '{key}' must be a finite positive number, not {value!r}")

        # the cell, its pattern, output and edge
        cell = cells.get(entry["cell"])
        if cell is None:
            raise UsageError(f"{label} names cell {entry['cell']}, which has no [[cell]] entry")
        pattern = cell.pattern(entry["pattern"])
        if entry["output"] not in (dict(pattern.outputs) if pattern.switching else {"": 0}):
            raise UsageError(f"{label}: {cell.name} {pattern.key} does not switch output '{entry['output']}'")
        if entry["edge"] not in EDGES:
            raise UsageError(f"{label}: 'edge' must be rise or fall, not {entry['edge']!r}")
        if not min(supplies) - 1e-9 <= entry["vdd"] <= max(supplies) + 1e-9:
            raise UsageError(f"{label}: vdd {entry['vdd']:g} lies outside the swept supplies")
        found.setdefault(cell.name, []).append(dict(entry))
    return found
