"""Project configuration"""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UsageError

ROOT = Path(__file__).resolve().parent.parent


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
        return "&".join(name if value else f"!{name}" for name, value in self.sides)

    def output_edge(self, output, input_edge):
        """The edge of an output for a rising or falling related pin."""
        sense = dict(self.outputs)[output]
        if sense > 0:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class Cell:
    name: str
    prefix: str
    inputs: list
    function: dict
    patterns: list = field(default_factory=list)
    quiet: list = field(default_factory=list)  # transitions that switch no output
    ring: dict = field(default_factory=dict)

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


def load_cells(path=None):
    """The cells of cells.toml, with their derived patterns."""
    path = Path(path or ROOT / "cells.toml")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"can't read {path}: {error}") from error
    prefix = data["library"]["prefix"]
    cells = {}
    for entry in data["cell"]:
        patterns, quiet = derive_patterns(entry["inputs"], entry["function"])
        if len(patterns) != entry["patterns"]:
            raise UsageError(f"{entry['name']}: the function gives {len(patterns)} input patterns, cells.toml says {entry['patterns']}")
        cells[entry["name"]] = Cell(entry["name"], prefix, list(entry["inputs"]), dict(entry["function"]),
                                    patterns, quiet, dict(entry.get("ring", {})))
    return data, cells


def get_cell(name, path=None):
    _, cells = load_cells(path)
    short = name.removeprefix("sky130_fd_sc_hd__")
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
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"can't read {path}: {error}") from error
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in data.get("corner", [])}


def load_limits(path=None):
    path = Path(path or ROOT / "signoff" / "ucell.limits.toml")
    return tomllib.loads(path.read_text())["limits"]


def load_grids(path=None):
    """{cell: {"slew_ps", "load_ff", "last_load_ff", "met"}} from grids.toml."""
    path = Path(path or ROOT / "grids.toml")
    if not path.exists():
        raise UsageError(f"{path} is missing: run 'ucell-droop grid' first")
    data = tomllib.loads(path.read_text())
    grids = {}
    for name, entry in data.items():
        try:
            grids[name] = {"slew_ps": [float(value) for value in entry["slew_ps"]],
                           "load_ff": [float(value) for value in entry["load_ff"]],
                           "last_load_ff": float(entry["last_load_ff"]), "met": bool(entry["met"])}
        except (KeyError, TypeError, ValueError) as error:
            raise UsageError(f"{path}: the grid of {name} can't be read ({error})") from error
        for axis in ("slew_ps", "load_ff"):
            values = grids[name][axis]
            if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
                raise UsageError(f"{path}: {name} {axis} must rise strictly from a positive value")
    return grids
