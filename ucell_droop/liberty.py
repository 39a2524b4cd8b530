"""Liberty writer and reader"""

import re
from bisect import bisect_right
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import store
from .config import EDGES, RAILS, output_edge, rail_voltage, when_text
from .errors import RunError, UsageError

SENSES = {1: "positive_unate", -1: "negative_unate"}
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}


class Units:
    """The library's units, and the one conversion from the store's ps, fF, fJ and nW."""

    TIME = "1ns"
    CAPACITANCE = "1, pf"
    VOLTAGE = "1V"
    CURRENT = "1mA"
    LEAKAGE = "1nW"
    PS = 1000.0  # ps in the time unit
    FF = 1000.0  # fF in the capacitance unit
    FJ = 1000.0  # fJ in the energy unit, the voltage unit times the capacitance unit

    @classmethod
    def time(cls, ps):
        return np.asarray(ps, float) / cls.PS

    @classmethod
    def capacitance(cls, ff):
        return np.asarray(ff, float) / cls.FF

    @classmethod
    def energy(cls, fj):
        return np.asarray(fj, float) / cls.FJ

    @classmethod
    def leakage(cls, nw):
        return np.asarray(nw, float)


DEFAULT_MAX_TRANSITION_PS = 1500.0


def _number(value):
    return format(float(value), ".7g")


def _numbers(values):
    return ", ".join(_number(value) for value in values)


class _Text:
    """Indented Liberty statements."""

    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def string(self, name, value):
        self.line(f'{name} : "{value}";')

    @contextmanager
    def group(self, kind, name=""):
        self.line(f"{kind} ({name}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, values):
        values = np.atleast_2d(values)
        rows = [f'"{_numbers(row)}"' for row in values]
        with self.group(kind, template):
            if len(rows) == 1:
                self.line(f"values ({rows[0]});")
                return
            self.line(f"values ({rows[0]}, \\")
            for row in rows[1:-1]:
                self.line(f"  {row}, \\")
            self.line(f"  {rows[-1]});")


@dataclass
class _State:
    """One side state of a related pin: its sense and, by output edge, delay, slew and energy in ps and fJ."""

    when: str
    sense: int
    tables: dict = field(default_factory=dict)


class _Cell:
    """A characterisation store checked for what the library needs."""

    def __init__(self, manifest, arrays):
        self.manifest, self.arrays = manifest, arrays
        self.name = manifest["full_name"]
        self.short = manifest["cell"]
        self.slews = np.asarray(arrays["slew_ps"], float)
        self.loads = np.asarray(arrays["load_ff"], float)
        self.excluded = set(manifest.get("excluded_arcs") or [])

    def is_excluded(self, arc):
        return arc in self.excluded or "*" in self.excluded

    def table(self, key, arc, when, shape):
        """An array of the store, refused if it is missing, misshapen or not finite."""
        where = f"{self.name} arc {arc}" + (f" when {when}" if when else "")
        if key not in self.arrays:
            raise RunError(f"{where}: the store has no {key}")
        values = np.asarray(self.arrays[key], float)
        if values.shape != shape:
            raise RunError(f"{where}: {key} has shape {values.shape}, not {shape}")
        bad = np.argwhere(~np.isfinite(values))
        if len(bad):
            i, j = bad[0]
            raise RunError(f"{where}: {key} is {values[i, j]} at slew {self.slews[i]:g} ps, "
                           f"load {self.loads[j]:g} fF; nothing is filled in")
        return values

    def states(self, output, pin):
        """The side states of a related pin for one output, with the tables of every arc that is written."""
        shape = (len(self.slews), len(self.loads))
        states = []
        for pattern in self.manifest["patterns"]:
            if pattern["pin"] != pin or output not in pattern["outputs"]:
                continue
            state = _State(when_text(pattern["sides"]), int(pattern["outputs"][output]))
            for edge in EDGES:
                out_edge = output_edge(state.sense, edge)
                arc = f"{pin}-{output}/{out_edge}"
                if self.is_excluded(arc):
                    continue
                state.tables[out_edge] = {
                    quantity: self.table(store.table_key(pattern["key"], output, edge, quantity), arc, state.when, shape)
                    for quantity in ("delay_ps", "slew_ps", "energy_fj")}
            states.append(state)
        return states if any(state.tables for state in states) else []


def _slowest(states, edge):
    """Delay and slew, at each entry, of the state whose delay there is the largest."""
    delays = np.stack([state.tables[edge]["delay_ps"] for state in states])
    slews = np.stack([state.tables[edge]["slew_ps"] for state in states])
    pick = np.argmax(delays, axis=0)[None]
    return np.take_along_axis(delays, pick, 0)[0], np.take_along_axis(slews, pick, 0)[0]


def _header(out, corner):
    out.attribute("delay_model", "table_lookup")
    out.string("time_unit", Units.TIME)
    out.string("voltage_unit", Units.VOLTAGE)
    out.string("current_unit", Units.CURRENT)
    out.string("leakage_power_unit", Units.LEAKAGE)
    out.line(f"capacitive_load_unit ({Units.CAPACITANCE});")
    out.string("pulling_resistance_unit", "1kohm")
    for edge in EDGES:
        out.attribute(f"input_threshold_pct_{edge}", 50)
        out.attribute(f"output_threshold_pct_{edge}", 50)
        out.attribute(f"slew_lower_threshold_pct_{edge}", 20)
        out.attribute(f"slew_upper_threshold_pct_{edge}", 80)
    out.attribute("slew_derate_from_library", "1.0")
    out.attribute("nom_process", "1.0")
    out.attribute("nom_voltage", _number(corner.vdd))
    out.attribute("nom_temperature", _number(corner.temp))
    with out.group("operating_conditions", corner.name):
        out.attribute("process", "1.0")
        out.attribute("voltage", _number(corner.vdd))
        out.attribute("temperature", _number(corner.temp))
    out.attribute("default_operating_conditions", corner.name)
    for name in RAILS:
        out.line(f"voltage_map ({name}, {_number(rail_voltage(name, corner.vdd))});")
    out.attribute("default_max_transition", _number(Units.time(DEFAULT_MAX_TRANSITION_PS)))


def _templates(out, cell):
    slews, loads = _numbers(Units.time(cell.slews)), _numbers(Units.capacitance(cell.loads))
    with out.group("lu_table_template", f"delay_{cell.short}"):
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{slews}");')
        out.line(f'index_2 ("{loads}");')
    with out.group("power_lut_template", f"power_outputs_{cell.short}"):
        out.attribute("variable_1", "input_transition_time")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{slews}");')
        out.line(f'index_2 ("{loads}");')
    with out.group("power_lut_template", f"power_inputs_{cell.short}"):
        out.attribute("variable_1", "input_transition_time")
        out.line(f'index_1 ("{slews}");')


def _timing(out, cell, pin, when, sense, tables):
    """One timing group; tables are {output edge: (delay ps, slew ps)}."""
    with out.group("timing"):
        out.string("related_pin", pin)
        if when:
            out.string("when", when)
            out.string("sdf_cond", when)
        out.attribute("timing_sense", sense)
        out.attribute("timing_type", "combinational")
        for edge, (delay, slew) in tables.items():
            out.table(f"cell_{edge}", f"delay_{cell.short}", Units.time(delay))
            out.table(f"{edge}_transition", f"delay_{cell.short}", Units.time(slew))


def _internal_power(out, cell, pin, when, energies):
    """One internal_power group of an output; energies are {output edge: fJ}."""
    with out.group("internal_power"):
        out.string("related_pin", pin)
        if when:
            out.string("when", when)
        out.string("related_pg_pin", "VPWR")
        for edge, energy in energies.items():
            out.table(f"{edge}_power", f"power_outputs_{cell.short}", Units.energy(energy))


def _output_pin(out, cell, output):
    manifest = cell.manifest
    with out.group("pin", f'"{output}"'):
        out.attribute("direction", "output")
        out.string("function", manifest["function"][output])
        out.string("related_power_pin", "VPWR")
        out.string("related_ground_pin", "VGND")
        out.attribute("max_capacitance", _number(Units.capacitance(cell.loads[-1])))

        # collect the side states of each related pin
        arcs = [(pin, cell.states(output, pin)) for pin in manifest["inputs"]]
        arcs = [(pin, states) for pin, states in arcs if states]

        # write timing per side state, then the slowest of them
        for pin, states in arcs:
            several = len(states) > 1
            for state in states:
                tables = {edge: (table["delay_ps"], table["slew_ps"]) for edge, table in state.tables.items()}
                _timing(out, cell, pin, state.when if several else "", SENSES[state.sense], tables)
            if several:
                senses = {state.sense for state in states}
                sense = SENSES[senses.pop()] if len(senses) == 1 else "non_unate"
                _timing(out, cell, pin, "", sense, {edge: _slowest(states, edge) for edge in states[0].tables})

        # write internal power per side state, then their mean
        for pin, states in arcs:
            several = len(states) > 1
            for state in states:
                energies = {edge: table["energy_fj"] for edge, table in state.tables.items()}
                _internal_power(out, cell, pin, state.when if several else "", energies)
            if several:
                mean = {edge: np.mean([state.tables[edge]["energy_fj"] for state in states], axis=0)
                        for edge in states[0].tables}
                _internal_power(out, cell, pin, "", mean)


def _input_pin(out, cell, pin):
    capacitance = cell.manifest["pin_capacitance_ff"].get(pin)
    if capacitance is None:
        raise RunError(f"{cell.name} pin {pin}: the store has no capacitance")
    rise, fall = float(capacitance["rise"]), float(capacitance["fall"])
    if not np.isfinite([rise, fall]).all():
        raise RunError(f"{cell.name} pin {pin}: capacitance is not finite (rise {rise}, fall {fall})")
    with out.group("pin", f'"{pin}"'):
        out.attribute("direction", "input")
        out.string("related_power_pin", "VPWR")
        out.string("related_ground_pin", "VGND")
        out.attribute("capacitance", _number(Units.capacitance((rise + fall) / 2.0)))
        out.attribute("rise_capacitance", _number(Units.capacitance(rise)))
        out.attribute("fall_capacitance", _number(Units.capacitance(fall)))

        # write the power of transitions that switch no output
        arc = f"{pin}/quiet"
        if cell.is_excluded(arc):
            return
        for pattern in cell.manifest["quiet"]:
            if pattern["pin"] != pin:
                continue
            when = when_text(pattern["sides"])
            with out.group("internal_power"):
                if when:
                    out.string("when", when)
                out.string("related_pg_pin", "VPWR")
                for edge in EDGES:
                    energy = cell.table(store.table_key(pattern["key"], "", edge, "energy_fj"), arc, when, (len(cell.slews), 1))
                    out.table(f"{edge}_power", f"power_inputs_{cell.short}", Units.energy(energy[:, 0]))


def _cell(out, cell):
    manifest = cell.manifest

    # check leakage of every input state
    leakage = np.asarray(cell.arrays["leakage_nw"], float)
    if leakage.shape != (len(manifest["states"]),):
        raise RunError(f"{cell.name}: {leakage.size} leakage values for {len(manifest['states'])} states")
    for state, value in zip(manifest["states"], leakage):
        if not np.isfinite(value):
            raise RunError(f"{cell.name} leakage when {when_text(state)} is {value}; nothing is filled in")

    with out.group("cell", f'"{cell.name}"'):
        out.attribute("area", _number(manifest["area_um2"]))
        out.attribute("cell_leakage_power", _number(Units.leakage(leakage.mean())))
        for name in RAILS:
            with out.group("pg_pin", f'"{name}"'):
                out.attribute("pg_type", PG_TYPES[name])
                out.string("voltage_name", name)
                if name in BIAS_PINS:
                    out.string("related_bias_pin", BIAS_PINS[name])

        # write leakage, then the pins
        for state, value in zip(manifest["states"], leakage):
            with out.group("leakage_power"):
                out.string("when", when_text(state))
                out.attribute("value", _number(Units.leakage(value)))
        for pin in manifest["inputs"]:
            _input_pin(out, cell, pin)
        for output in manifest["outputs"]:
            _output_pin(out, cell, output)


def write_library(cells, corner, path):
    """Write one Liberty library of the corner from the (manifest, arrays) stores of its cells."""
    # refuse stores of another corner
    checked = [_Cell(manifest, arrays) for manifest, arrays in cells]
    for cell in checked:
        if cell.manifest["corner"] != corner.name:
            raise UsageError(f"{cell.name} was characterised at {cell.manifest['corner']}, not {corner.name}")

    # build the whole text before anything is written
    out = _Text()
    out.line("/* Generated by 'ucell-droop liberty' from the characterisation store; edits are lost on the next run */")
    with out.group("library", f"ucell_{corner.name}"):
        _header(out, corner)
        for cell in checked:
            _templates(out, cell)
        for cell in checked:
            _cell(out, cell)
    text = "\n".join(out.lines) + "\n"
    store.write_atomic(path, lambda temporary: temporary.write_text(text))
    return Path(path)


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
                        "tables": _tables(group, templates, f"{where} timing")})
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


def _interval(axis, value):
    """Lower index of the axis interval used for value, clamped to the first and last interval."""
    if len(axis) < 2 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, value) - 1


def bilinear(index_1, index_2, values, x, y):
    """A table's value at (x, y) as OpenSTA finds it: bilinear inside, linear from the edge interval outside."""
    index_1, index_2 = list(map(float, index_1)), list(map(float, index_2))
    values = np.asarray(values, float)
    if not index_2:
        values = values.reshape(len(index_1), 1)
        index_2 = [0.0]
    if values.shape != (len(index_1), len(index_2)):
        raise RunError(f"a table of shape {values.shape} does not fit indexes of {len(index_1)} and {len(index_2)}")

    def weights(axis, value):
        if len(axis) == 1:
            return 0, 0, 0.0
        low = _interval(axis, value)
        return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])

    i0, i1, u = weights(index_1, x)
    j0, j1, v = weights(index_2, y)
    return float((1 - u) * (1 - v) * values[i0, j0] + u * (1 - v) * values[i1, j0]
                 + u * v * values[i1, j1] + (1 - u) * v * values[i0, j1])
