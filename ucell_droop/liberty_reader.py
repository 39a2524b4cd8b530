"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import RunError

_TOKEN = re.compile(r'"[^"\\\n]*(?:\\.[^"\\\n]*)*"|/\*.*?\*/|//[^\n]*|\\\r?\n|[{}():;,]|[^\s"{}():;,\\/]+|/|\S', re.S)
_PUNCTUATION = set("{}():;,")


@dataclass
class _Group:
    kind: str
    names: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"


class _Parser:
    """Liberty statements from tokens; cells outside the wanted set are passed over by counting braces."""

    def __init__(self, tokens, path, wanted):
        self.tokens, self.path, self.wanted = tokens, path, wanted
        self.position = 0

    def fail(self, message, within=None):
        place = f" in {within.title()}" if within else ""
        raise RunError(f"{self.path}: {message}{place}")

    def next(self, within):
        if self.position >= len(self.tokens):
            self.fail("the file ends early", within)
        token = self.tokens[self.position]
        self.position += 1
        return token

    def word(self, token, within):
        if token in _PUNCTUATION or token.startswith('"'):
            self.fail(f"expected a name, found {token[:40]!r}", within)
        return token

    def value(self, token, within):
        if token in _PUNCTUATION:
            self.fail(f"expected a value, found {token!r}", within)
        return token[1:-1] if token[0] == '"' else token

    def skip(self, within):
        depth = 1
        for position in range(self.position, len(self.tokens)):
            token = self.tokens[position]
            if token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
                if depth == 0:
                    self.position = position + 1
                    return
        self.fail("the file ends early", within)

    def body(self, group):
        while True:
            token = self.next(group)
            if token == "}":
                return group
            if token == ";":
                continue
            name = self.word(token, group)
            token = self.next(group)
            if token == ":":
                parts = []
                while (token := self.next(group)) != ";":
                    if token in ("{", "}"):
                        self.fail(f"attribute {name} has no ';'", group)
                    parts.append(self.value(token, group))
                group.simple[name] = " ".join(parts)
            elif token == "(":
                arguments = []
                while (token := self.next(group)) != ")":
                    if token == ",":
                        continue
                    arguments.append(self.value(token, group))
                if self.position < len(self.tokens) and self.tokens[self.position] == "{":
                    self.position += 1
                    child = _Group(name, arguments)
                    if name == "cell" and self.wanted is not None and group.kind == "library" and not set(arguments) & self.wanted:
                        self.skip(child)
                        continue
                    group.children.append(self.body(child))
                else:
                    group.complex.setdefault(name, arguments)
            else:
                self.fail(f"unexpected {token[:40]!r} after {name}", group)

    def library(self):
        if self.next(None) != "library" or self.next(None) != "(":
            self.fail("does not begin with a library group")
        names = []
        while (token := self.next(None)) != ")":
            if token != ",":
                names.append(self.value(token, None))
        if self.next(None) != "{":
            self.fail("the library group does not open")
        library = self.body(_Group("library", names))
        if self.position != len(self.tokens):
            self.fail(f"{self.tokens[self.position][:40]!r} follows the library group")
        return library


def _floats(text, where):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise RunError(f"{where}: can't read a number in {text[:60]!r}") from None


class Table(NamedTuple):
    """A table as read, in the library's units; a one-dimensional table has an empty index_2."""

    index_1: list
    index_2: list
    values: np.ndarray


def _table(group, templates, where):
    """A table group, indexes taken from its template when the table has none."""
    template = templates.get(group.names[0]) if group.names else None
    where = f"{where} {group.kind}"
    indexes = []
    for name in ("index_1", "index_2"):
        source = group.complex.get(name) or (template.complex.get(name) if template else None) or []
        indexes.append(_floats(" ".join(source), where))
    if "values" not in group.complex:
        raise RunError(f"{where}: no values")
    rows = [_floats(row, where) for row in group.complex["values"]]
    index_1, index_2 = indexes
    if index_2:
        shape = (len(index_1), len(index_2))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise RunError(f"{where}: values are {[len(row) for row in rows]} for a {shape[0]} x {shape[1]} index")
        values = np.array(rows)
    elif index_1:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise RunError(f"{where}: values are {[len(row) for row in rows]} for an index of {len(index_1)}")
        values = np.array(rows[0])
    else:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise RunError(f"{where}: a table with no index holds {[len(row) for row in rows]} values")
        values = np.array(rows[0][0])
    return Table(index_1, index_2, values)


def _tables(group, templates, where):
    return {child.kind: _table(child, templates, where) for child in group.children if "values" in child.complex}


class Vector(NamedTuple):
    """A CCS vector as read, in the library's units."""

    reference_time: float
    slew: float
    load: float
    times: np.ndarray
    values: np.ndarray


def _vectors(group, where):
    """The CCS vectors of a timing group, by output edge."""
    found = {}
    for child in group.children:
        if not child.kind.startswith("output_current_"):
            continue
        edge = child.kind.removeprefix("output_current_")
        for vector in child.children:
            place = f"{where} {child.kind} vector"
            numbers = [_floats(" ".join(vector.complex.get(name, [])), place) for name in ("index_1", "index_2", "index_3")]
            values = _floats(" ".join(vector.complex.get("values", [])), place)
            reference = _number_of(vector, "reference_time", place)
            if reference is None or len(numbers[0]) != 1 or len(numbers[1]) != 1 or len(numbers[2]) != len(values) or not values:
                raise RunError(f"{place}: needs reference_time, one slew, one load and a value at each time")
            found.setdefault(edge, []).append(Vector(reference, numbers[0][0], numbers[1][0], np.array(numbers[2]), np.array(values)))
    return found


def _number_of(group, name, where):
    if name not in group.simple:
        return None
    values = _floats(group.simple[name], f"{where} {name}")
    if len(values) != 1:
        raise RunError(f"{where}: {name} is not one number")
    return values[0]


def _read_cell(cell, templates):
    name = cell.names[0]
    found = {"area": _number_of(cell, "area", name), "cell_leakage_power": _number_of(cell, "cell_leakage_power", name),
             "pins": {}, "timing": [], "internal_power": [], "leakage": []}
    for child in cell.children:
        if child.kind == "leakage_power":
            found["leakage"].append({"when": child.simple.get("when", ""), "value": _number_of(child, "value", name)})
        if child.kind != "pin":
            continue
        for pin in child.names:
            where = f"{name} pin {pin}"
            found["pins"][pin] = {"direction": child.simple.get("direction", "")} | {
                key: _number_of(child, key, where) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
            for group in child.children:
                if group.kind == "timing":
                    found["timing"].append({
                        "output": pin, "related_pin": group.simple.get("related_pin", ""),
                        "when": group.simple.get("when", ""), "sdf_cond": group.simple.get("sdf_cond", ""),
                        "sense": group.simple.get("timing_sense", ""), "type": group.simple.get("timing_type", ""),
                        "tables": _tables(group, templates, f"{where} timing"),
                        "vectors": _vectors(group, f"{where} timing")})
                elif group.kind == "internal_power":
                    found["internal_power"].append({
                        "pin": pin, "related_pin": group.simple.get("related_pin", ""),
                        "when": group.simple.get("when", ""),
                        "tables": _tables(group, templates, f"{where} internal_power")})
    return found


def read_tables(path, cells=None):
    """Area, pin capacitance, timing, internal power and leakage of each cell of a Liberty file, in its units.

    Tables are Table tuples; with cells, only those cells are parsed.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"can't read {path}: {error}") from error
    # drop comments and line continuations
    tokens = [token for token in _TOKEN.findall(text) if not token.startswith(("/*", "//", "\\"))]
    wanted = None if cells is None else {cells} if isinstance(cells, str) else set(cells)
    library = _Parser(tokens, path, wanted).library()

    # gather templates, then the cells
    templates = {group.names[0]: group for group in library.children
                 if group.kind in ("lu_table_template", "power_lut_template") and group.names}
    found = {}
    for group in library.children:
        if group.kind == "cell" and group.names:
            found[group.names[0]] = _read_cell(group, templates)
    if wanted is not None and wanted - set(found):
        raise RunError(f"{path} has no cell {', '.join(sorted(wanted - set(found)))}")
    return found
