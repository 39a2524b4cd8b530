"""Liberty writer"""

from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ccs, simulate, store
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
    UA = 1000.0  # uA in the current unit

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

    @classmethod
    def current(cls, ua):
        return np.asarray(ua, float) / cls.UA


DEFAULT_MAX_TRANSITION_PS = 1500.0


def _number(value):
    return format(float(value), ".7g")


def _numbers(values):
    return ", ".join(_number(value) for value in values)


def _short_numbers(values):
    """CCS points to ccs.DIGITS digits, which keeps the library small; the vectors' times are kept at that
    precision already, so that no two print alike."""
    return ", ".join(format(float(value), f".{ccs.DIGITS}g") for value in values)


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
    receivers: dict = field(default_factory=dict)  # by the related pin's edge: (first half, second half) in fF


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
            raise store.lacking(self.arrays, key, f"{where}: the store")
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
                state.tables[out_edge]["energy_fj"] = self.energy_share(pattern["key"], output, edge, arc, state.when)
                state.tables[out_edge]["vectors"] = self.vectors(pattern["key"], output, edge, arc, state.when)
                state.receivers[edge] = tuple(
                    self.table(store.table_key(pattern["key"], output, edge, quantity), arc, state.when, shape)
                    for quantity in ("receiver1_ff", "receiver2_ff"))
            states.append(state)
        return states if any(state.tables for state in states) else []

    def energy_share(self, pattern_key, output, edge, arc, when):
        """An output's internal energy of one input edge, in fJ on the grid.

        A pattern that switches two outputs has been run once with each output loaded and the other open,
        and once with both open. Each output's group takes its loaded run's energy less half the open
        run's, so that the two groups at any pair of loads add up to the pattern's energy once: the sum
        of the loaded runs less the open one (second review case 5).
        """
        shape = (len(self.slews), len(self.loads))
        energy = self.table(store.table_key(pattern_key, output, edge, "energy_fj"), arc, when, shape)
        if pattern_key not in self.manifest["open"]:
            return energy
        both_open = self.table(store.table_key(pattern_key, "", edge, "energy_fj"), arc, when, (len(self.slews), 1))
        return energy - 0.5 * both_open

    def vectors(self, pattern_key, output, edge, arc, when):
        """The CCS vectors of an arc, times in ps and currents in uA: an array of (times, currents) at each
        grid point, each vector's unused points trimmed; a grid point with no vector is refused."""
        where = f"{self.name} arc {arc}" + (f" when {when}" if when else "")
        keys = [store.table_key(pattern_key, output, edge, quantity) for quantity in ("ccs_time_ps", "ccs_current_ua")]
        for key in keys:
            if key not in self.arrays:
                raise store.lacking(self.arrays, key, f"{where}: the store")
        times, currents = (self.arrays[key] for key in keys)
        shape = (len(self.slews), len(self.loads))
        if times.shape[:2] != shape or times.shape != currents.shape:
            raise RunError(f"{where}: the store has no CCS vectors on the grid")
        found = np.empty(shape, dtype=object)
        for i, j in np.ndindex(shape):
            kept = np.isfinite(times[i, j])
            if kept.sum() < 2 or not np.isfinite(currents[i, j][kept]).all() or np.any(np.diff(times[i, j][kept]) <= 0):
                raise RunError(f"{where}: no CCS vector at slew {self.slews[i]:g} ps, load {self.loads[j]:g} fF")
            found[i, j] = (times[i, j][kept], currents[i, j][kept])
        return found


def _slowest(states, edge):
    """Delay, slew and CCS vectors, at each entry, of the state whose delay there is the largest."""
    delays = np.stack([state.tables[edge]["delay_ps"] for state in states])
    pick = np.argmax(delays, axis=0)[None]
    return {quantity: np.take_along_axis(np.stack([state.tables[edge][quantity] for state in states]), pick, 0)[0]
            for quantity in ("delay_ps", "slew_ps", "vectors")}


def _largest_receivers(states):
    """Receiver capacitance, at each entry, the largest over the side states, by the related pin's edge."""
    return {edge: tuple(np.max([state.receivers[edge][half] for state in states], axis=0) for half in (0, 1))
            for edge in EDGES if all(edge in state.receivers for state in states)}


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

    # OpenSTA's CCS delay calculator takes the supply from a voltage map named VDD alone
    out.line(f"voltage_map (VDD, {_number(corner.vdd)});")
    out.attribute("default_max_transition", _number(Units.time(DEFAULT_MAX_TRANSITION_PS)))


def _templates(out, cell):
    slews, loads = _numbers(Units.time(cell.slews)), _numbers(Units.capacitance(cell.loads))
    with out.group("lu_table_template", f"delay_{cell.short}"):
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{slews}");')
        out.line(f'index_2 ("{loads}");')
    with out.group("lu_table_template", f"receiver_{cell.short}"):
        out.attribute("variable_1", "input_net_transition")
        out.line(f'index_1 ("{slews}");')
    with out.group("output_current_template", f"ccs_{cell.short}"):
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.attribute("variable_3", "time")
    with out.group("power_lut_template", f"power_outputs_{cell.short}"):
        out.attribute("variable_1", "input_transition_time")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{slews}");')
        out.line(f'index_2 ("{loads}");')
    with out.group("power_lut_template", f"power_inputs_{cell.short}"):
        out.attribute("variable_1", "input_transition_time")
        out.line(f'index_1 ("{slews}");')


def _timing(out, cell, pin, when, sense, tables, receivers):
    """One timing group; tables are {output edge: {delay_ps, slew_ps, vectors}}, receivers
    {related pin's edge: (first half, second half) in fF}."""
    with out.group("timing"):
        out.string("related_pin", pin)
        if when:
            out.string("when", when)
            out.string("sdf_cond", when)
        out.attribute("timing_sense", sense)
        out.attribute("timing_type", "combinational")
        for edge, table in tables.items():
            out.table(f"cell_{edge}", f"delay_{cell.short}", Units.time(table["delay_ps"]))
            out.table(f"{edge}_transition", f"delay_{cell.short}", Units.time(table["slew_ps"]))
        for edge, halves in receivers.items():
            for number, values in enumerate(halves, 1):
                out.table(f"receiver_capacitance{number}_{edge}", f"delay_{cell.short}", Units.capacitance(values))
        for edge, table in tables.items():
            _output_current(out, cell, edge, table["vectors"])


def _output_current(out, cell, edge, vectors):
    """The CCS vectors of one output edge, each timed from the start of its own input ramp, so that every
    vector of one input slew has the same reference_time, the input's 50% crossing."""
    with out.group(f"output_current_{edge}"):
        for i, slew in enumerate(cell.slews):
            reference = Units.time(simulate.ramp_ps(slew) / 2.0)
            for j, load in enumerate(cell.loads):
                times, currents = vectors[i, j]
                with out.group("vector", f"ccs_{cell.short}"):
                    out.attribute("reference_time", _number(reference))
                    out.line(f'index_1 ("{_number(Units.time(slew))}");')
                    out.line(f'index_2 ("{_number(Units.capacitance(load))}");')
                    out.line(f'index_3 ("{_short_numbers(Units.time(times))}");')
                    out.line(f'values ("{_short_numbers(Units.current(currents))}");')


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
                _timing(out, cell, pin, state.when if several else "", SENSES[state.sense], state.tables, state.receivers)
            if several:
                senses = {state.sense for state in states}
                sense = SENSES[senses.pop()] if len(senses) == 1 else "non_unate"
                _timing(out, cell, pin, "", sense, {edge: _slowest(states, edge) for edge in states[0].tables},
                        _largest_receivers(states))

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
        _pin_receivers(out, cell, pin)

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


def _pin_receivers(out, cell, pin):
    """The pin's receiver capacitance against input slew: the largest over its arcs, every load of each
    and the transitions that switch no output."""
    found = {}
    for pattern in cell.manifest["patterns"] + cell.manifest["quiet"]:
        if pattern["pin"] != pin:
            continue
        outputs = pattern.get("outputs") or {"": 0}
        for output, sense in outputs.items():
            for edge in EDGES:
                arc = f"{pin}-{output}/{output_edge(sense, edge)}" if output else f"{pin}/quiet"
                if cell.is_excluded(arc):
                    continue
                shape = (len(cell.slews), len(cell.loads) if output else 1)
                for half in (1, 2):
                    values = cell.table(store.table_key(pattern["key"], output, edge, f"receiver{half}_ff"), arc, "", shape)
                    found.setdefault((half, edge), []).append(values.max(axis=1))
    if not found:
        return
    with out.group("receiver_capacitance"):
        for (half, edge), values in sorted(found.items(), key=lambda item: (item[0][0], EDGES.index(item[0][1]))):
            out.table(f"receiver_capacitance{half}_{edge}", f"receiver_{cell.short}",
                      Units.capacitance(np.max(values, axis=0)))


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

    # leave out every cell that is declared left out whole
    checked = [cell for cell in checked if "*" not in cell.excluded]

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
