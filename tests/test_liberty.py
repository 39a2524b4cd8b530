"""Liberty writer and reader"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from ucell_droop import kit, liberty, liberty_reader, measure, store
from ucell_droop.config import Cell, Corner, derive_patterns
from ucell_droop.errors import RunError, UsageError
from ucell_droop.store import table_key as key
from ucell_droop.tables import bilinear

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
PREFIX = "sky130_fd_sc_hd__"
SLEWS = np.array([10.0, 40.0, 160.0])
LOADS = np.array([1.0, 4.0, 16.0, 64.0])
SLEW, LOAD = np.meshgrid(SLEWS, LOADS, indexing="ij")
EDGES = ("rise", "fall")

# A0 with S low: the A1 high state is slower at small slews, the A1 low state at large slews
SPEEDS = {
    "A0:!A1&!S": (20.0, 0.4),
    "A0:A1&!S": (40.0, 0.1),
    "S:!A0&A1": (55.0, 0.05),
    "S:A0&!A1": (25.0, 0.3),
}


def delay(key, number, edge):
    fixed, slope = SPEEDS.get(key, (30.0 + 5.0 * number, 0.3))
    return fixed + (3.0 if edge == "fall" else 0.0) + slope * SLEW + 1.5 * LOAD + 0.002 * SLEW * LOAD


def slew(key, number, edge):
    return 12.0 + number + (2.0 if edge == "rise" else 0.0) + 0.2 * SLEW + 1.8 * LOAD + (0.05 * SLEW if key.endswith("A1&!S") else 0.0)


def energy(number, edge):
    return 4.0 + number + (1.5 if edge == "rise" else 0.0) + 0.01 * SLEW + 0.3 * LOAD


def quiet_energy(number, edge):
    return (0.6 + 0.1 * number + (0.2 if edge == "rise" else 0.0) + 0.002 * SLEWS)[:, None]


def open_energy(number, edge):
    return (1.2 + 0.3 * number + (0.4 if edge == "rise" else 0.0) + 0.003 * SLEWS)[:, None]


def receiver(number, edge, half):
    return 1.5 + 0.1 * number + (0.2 if edge == "rise" else 0.0) + (0.4 if half == 2 else 0.0) + 0.001 * SLEW + 0.002 * LOAD


def vectors(key, number, edge, out_edge):
    """A triangle of current at each grid point, from the middle of the input ramp to twice the delay past
    it, whose integral is C times vdd; the unused points are NaN."""
    times = np.full(SLEW.shape + (8,), np.nan)
    currents = np.full(SLEW.shape + (8,), np.nan)
    width = delay(key, number, edge)
    for i, j in np.ndindex(SLEW.shape):
        start = SLEWS[i] / 0.6 / 2.0
        times[i, j, :3] = start, start + width[i, j], start + 2.0 * width[i, j]
        peak = LOADS[j] * CORNER.vdd / width[i, j] * 1e3  # uA, fF V / ps
        currents[i, j, :3] = 0.0, peak if out_edge == "rise" else -peak, 0.0
    return times, currents


def make_store(name, inputs, function):
    """The manifest and arrays that characterisation would give, with made-up smooth numbers."""
    patterns, quiet = derive_patterns(inputs, function)
    cell = Cell(name, PREFIX, inputs, function, patterns, quiet)
    arrays = {"supply_v": np.array([CORNER.vdd]), "slew_ps": SLEWS, "load_ff": LOADS}

    # fill the switching and quiet tables
    for number, pattern in enumerate(patterns):
        for output, _ in pattern.outputs:
            for edge in EDGES:
                arrays[key(pattern.key, output, edge, "delay_ps")] = delay(pattern.key, number, edge)
                arrays[key(pattern.key, output, edge, "slew_ps")] = slew(pattern.key, number, edge)
                arrays[key(pattern.key, output, edge, "energy_fj")] = energy(number, edge)
                arrays[key(pattern.key, output, edge, "q_pin_fc")] = np.full(SLEW.shape, 3.0)
                arrays[key(pattern.key, output, edge, "receiver1_ff")] = receiver(number, edge, 1)
                arrays[key(pattern.key, output, edge, "receiver2_ff")] = receiver(number, edge, 2)
                times, currents = vectors(pattern.key, number, edge, pattern.output_edge(output, edge))
                arrays[key(pattern.key, output, edge, "ccs_time_ps")] = times
                arrays[key(pattern.key, output, edge, "ccs_current_ua")] = currents
    for number, pattern in enumerate(quiet):
        for edge in EDGES:
            arrays[key(pattern.key, "", edge, "receiver1_ff")] = receiver(number, edge, 1)[:, :1] + 0.5
            arrays[key(pattern.key, "", edge, "receiver2_ff")] = receiver(number, edge, 2)[:, :1] + 0.5
            arrays[key(pattern.key, "", edge, "energy_fj")] = quiet_energy(number, edge)
            arrays[key(pattern.key, "", edge, "q_pin_fc")] = np.full((len(SLEWS), 1), 3.0)
    # a pattern that switches two outputs has a run with both open, along slew
    opened = [pattern for pattern in patterns if len(pattern.outputs) > 1]
    for number, pattern in enumerate(opened):
        for edge in EDGES:
            arrays[key(pattern.key, "", edge, "energy_fj")] = open_energy(number, edge)
    states = list(cell.states())
    arrays["leakage_nw"] = 0.7 * np.arange(1, len(states) + 1)

    manifest = {
        "generated_by": "ucell-droop measure",
        "cell": name, "full_name": cell.full_name, "corner": CORNER.name, "process": CORNER.process,
        "vdd": CORNER.vdd, "supplies_v": [CORNER.vdd], "temp": CORNER.temp, "area_um2": 3.75 * (len(inputs) + 1),
        "inputs": inputs, "outputs": cell.outputs, "function": function,
        "patterns": [{"key": p.key, "pin": p.pin, "sides": dict(p.sides), "outputs": dict(p.outputs)} for p in patterns],
        "quiet": [{"key": p.key, "pin": p.pin, "sides": dict(p.sides)} for p in quiet],
        "open": [p.key for p in opened],
        "states": states,
        "pin_capacitance_ff": {pin: {"rise": 2.0 + index, "fall": 1.6 + index} for index, pin in enumerate(inputs)},
        "reference_point": {"slew_ps": 40.0, "load_ff": 1.0},
        "recorded_failures": [], "supply_cap_ff": [10.0] * len(states), "excluded_arcs": [], "transients": 0,
        "sub_grid": {"whole_grid_v": [CORNER.vdd], "slew_index": [0, 2], "load_index": [0, 2, 3]},
        "time_base": measure.TIME_BASE,
    }
    return cell, manifest, arrays


def inverter():
    return make_store("clkinv_8", ["A"], {"Y": "!A"})


def mux():
    return make_store("mux2i_1", ["A0", "A1", "S"], {"Y": "!((A0 & !S) | (A1 & S))"})


@pytest.fixture(scope="module")
def stores(tmp_path_factory):
    """Both cells saved and loaded back through the characterisation store."""
    build = tmp_path_factory.mktemp("build")
    loaded = []
    for cell, manifest, arrays in (inverter(), mux()):
        store.save_char(cell, CORNER, manifest, arrays, build)
        loaded.append(store.load_char(cell.name, CORNER.name, build))
    return loaded


@pytest.fixture(scope="module")
def library(stores, tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / f"ucell_{CORNER.name}.lib"
    liberty.write_library(stores, CORNER, path)
    return path


@pytest.fixture(scope="module")
def tables(library):
    return liberty_reader.read_tables(library)


def groups(cell, kind, related_pin, when=None):
    found = [group for group in cell[kind] if group["related_pin"] == related_pin]
    return found if when is None else [group for group in found if group["when"] == when]


def table(group, name):
    return group["tables"][name][2]


# tools


def test_opensta_reads_library(library, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"cells [llength [get_lib_cells ucell_{CORNER.name}/*]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def test_opensta_delay_matches_bilinear(library, tables, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    (tmp_path / "top.v").write_text(
        f"module top (a, y);\n  input a;\n  output y;\n  {PREFIX}clkinv_8 u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "set_input_transition 0.07 [get_ports a]\nset_load 0.01 [get_ports y]\n"
                      "report_dcalc -from u1/A -to u1/Y -digits 7\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in output and "Error" not in output, output

    # compare each output edge off the grid in both axes
    (timing,) = tables[PREFIX + "clkinv_8"]["timing"]
    for arc, name in ((r"A \^ -> Y v", "cell_fall"), (r"A v -> Y \^", "cell_rise")):
        found = re.search(arc + r".*?Delay = ([-\d.e]+)", output, re.S)
        assert found, output
        expected = bilinear(*timing["tables"][name], 0.07, 0.01)
        assert float(found[1]) == pytest.approx(expected, rel=1e-5)


def test_yosys_reads_library(library):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"],
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_library_is_compact_and_headed(library):
    text = library.read_text()
    assert library.stat().st_size < 300_000
    assert text.splitlines()[0].startswith("/*") and "ucell-droop liberty" in text.splitlines()[0]
    assert text.splitlines()[1].strip() == f"library (ucell_{CORNER.name}) {{"
    assert not list(library.parent.glob(".*.partial"))


# round trip


def test_inverter_round_trip(tables):
    _, manifest, arrays = inverter()
    cell = tables[PREFIX + "clkinv_8"]
    assert cell["area"] == pytest.approx(7.5)
    assert cell["pins"]["A"]["capacitance"] == pytest.approx(0.0018)
    assert cell["pins"]["A"]["rise_capacitance"] == pytest.approx(0.002)
    assert cell["pins"]["A"]["fall_capacitance"] == pytest.approx(0.0016)
    assert [(entry["when"], entry["value"]) for entry in cell["leakage"]] == [("!A", pytest.approx(0.7)), ("A", pytest.approx(1.4))]
    assert cell["cell_leakage_power"] == pytest.approx(1.05)

    # check the single arc and its output edges
    (timing,) = cell["timing"]
    assert (timing["output"], timing["related_pin"], timing["when"], timing["sense"]) == ("Y", "A", "", "negative_unate")
    index_1, index_2, _ = timing["tables"]["cell_rise"]
    assert index_1 == pytest.approx(SLEWS / 1000) and index_2 == pytest.approx(LOADS / 1000)
    assert table(timing, "cell_rise") == pytest.approx(arrays[key("A", "Y", "fall", "delay_ps")] / 1000, rel=1e-6)
    assert table(timing, "cell_fall") == pytest.approx(arrays[key("A", "Y", "rise", "delay_ps")] / 1000, rel=1e-6)
    assert table(timing, "rise_transition") == pytest.approx(arrays[key("A", "Y", "fall", "slew_ps")] / 1000, rel=1e-6)
    assert table(timing, "fall_transition") == pytest.approx(arrays[key("A", "Y", "rise", "slew_ps")] / 1000, rel=1e-6)

    (power,) = cell["internal_power"]
    assert power["when"] == ""
    assert table(power, "rise_power") == pytest.approx(arrays[key("A", "Y", "fall", "energy_fj")] / 1000, rel=1e-6)
    assert table(power, "fall_power") == pytest.approx(arrays[key("A", "Y", "rise", "energy_fj")] / 1000, rel=1e-6)


def test_side_states_have_when_and_sdf_cond(tables):
    cell = tables[PREFIX + "mux2i_1"]
    for pin, states in (("A0", {"!A1&!S", "A1&!S"}), ("A1", {"!A0&S", "A0&S"}), ("S", {"!A0&A1", "A0&!A1"})):
        found = groups(cell, "timing", pin)
        assert {group["when"] for group in found} == states | {""}
        assert all(group["sdf_cond"] == group["when"] for group in found)
    assert groups(cell, "timing", "A0", "A1&!S")[0]["sense"] == "negative_unate"
    assert groups(cell, "timing", "A0", "")[0]["sense"] == "negative_unate"
    assert groups(cell, "timing", "S", "!A0&A1")[0]["sense"] == "negative_unate"
    assert groups(cell, "timing", "S", "A0&!A1")[0]["sense"] == "positive_unate"
    assert groups(cell, "timing", "S", "")[0]["sense"] == "non_unate"


def test_ccs_vectors_of_one_slew_share_their_reference_time(tables):
    (timing,) = tables[PREFIX + "clkinv_8"]["timing"]
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        vectors = timing["vectors"][edge]
        points = np.array(sorted((vector.slew, vector.load) for vector in vectors))
        assert points == pytest.approx(np.array([(slew / 1000, load / 1000) for slew in SLEWS for load in LOADS]))
        for vector in vectors:
            # the input's 50% crossing, half its full ramp from the ramp's start, in ns
            assert vector.reference_time == pytest.approx(vector.slew / 0.6 / 2, rel=1e-4)

            # the current flows into the load on a rise and out of it on a fall, C times vdd in all (pC)
            assert np.sign(vector.values[np.argmax(np.abs(vector.values))]) == sign
            assert np.trapezoid(vector.values, vector.times) == pytest.approx(sign * vector.load * CORNER.vdd, rel=1e-4)


def test_receiver_capacitance_by_related_edge_and_pin(tables):
    cell = tables[PREFIX + "clkinv_8"]
    (timing,) = cell["timing"]
    for edge in EDGES:
        for half in (1, 2):
            expected = receiver(0, edge, half) / 1000
            assert table(timing, f"receiver_capacitance{half}_{edge}") == pytest.approx(expected, rel=1e-6)


def test_pin_receiver_capacitance_is_the_largest_over_loads_and_quiet_transitions(library):
    text = library.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__mux2i_1")')
    pin = text[text.index('pin ("A0")', start):]
    block = pin[pin.index("receiver_capacitance ()"):pin.index("internal_power")]
    found = re.search(r"receiver_capacitance2_fall \(receiver_mux2i_1\) \{\s*values \(\"([^\"]+)\"", block)
    values = np.array([float(value) for value in found[1].split(",")])

    # A0 has two switching states (numbers 0 and 1) and two quiet ones, whose figures are 0.5 fF larger
    _, _, arrays = mux()
    switching = [arrays[key(pattern, "Y", "fall", "receiver2_ff")].max(axis=1) for pattern in ("A0:!A1&!S", "A0:A1&!S")]
    quiet = [arrays[key(pattern, "", "fall", "receiver2_ff")][:, 0] for pattern in ("A0:!A1&S", "A0:A1&S")]
    expected = np.max(switching + quiet, axis=0) / 1000
    print(values, expected)
    assert values == pytest.approx(expected, rel=1e-6)
    assert (np.max(quiet, axis=0) > np.max(switching, axis=0)).all()


def test_default_group_takes_slower_state_at_each_entry(tables):
    _, _, arrays = mux()
    cell = tables[PREFIX + "mux2i_1"]
    (default,) = groups(cell, "timing", "A0", "")
    low, high = "A0:!A1&!S", "A0:A1&!S"

    # check that each state is the slower one somewhere
    first, second = arrays[key(low, "Y", "fall", "delay_ps")], arrays[key(high, "Y", "fall", "delay_ps")]
    assert (first > second).any() and (second > first).any()

    slowest = np.maximum(first, second)
    transition = np.where(first >= second, arrays[key(low, "Y", "fall", "slew_ps")], arrays[key(high, "Y", "fall", "slew_ps")])
    assert table(default, "cell_rise") == pytest.approx(slowest / 1000, rel=1e-6)
    assert table(default, "rise_transition") == pytest.approx(transition / 1000, rel=1e-6)
    assert not np.allclose(table(default, "cell_rise"), first / 1000)
    assert not np.allclose(table(default, "cell_rise"), second / 1000)

    # check the conditional groups keep their own tables
    assert table(groups(cell, "timing", "A0", "!A1&!S")[0], "cell_rise") == pytest.approx(first / 1000, rel=1e-6)
    assert table(groups(cell, "timing", "A0", "A1&!S")[0], "cell_rise") == pytest.approx(second / 1000, rel=1e-6)


def test_non_unate_default_takes_output_edges_from_both_senses(tables):
    _, _, arrays = mux()
    cell = tables[PREFIX + "mux2i_1"]
    (default,) = groups(cell, "timing", "S", "")
    negative, positive = "S:!A0&A1", "S:A0&!A1"
    # the two states cross over between entries for each output edge, so each is the slower somewhere
    for first, second in ((arrays[key(negative, "Y", "fall", "delay_ps")], arrays[key(positive, "Y", "rise", "delay_ps")]),
                          (arrays[key(negative, "Y", "rise", "delay_ps")], arrays[key(positive, "Y", "fall", "delay_ps")])):
        assert (first > second).any() and (second > first).any()
    rising = np.maximum(arrays[key(negative, "Y", "fall", "delay_ps")], arrays[key(positive, "Y", "rise", "delay_ps")])
    falling = np.maximum(arrays[key(negative, "Y", "rise", "delay_ps")], arrays[key(positive, "Y", "fall", "delay_ps")])
    assert table(default, "cell_rise") == pytest.approx(rising / 1000, rel=1e-6)
    assert table(default, "cell_fall") == pytest.approx(falling / 1000, rel=1e-6)
    assert table(groups(cell, "timing", "S", positive[2:])[0], "cell_rise") == pytest.approx(
        arrays[key(positive, "Y", "rise", "delay_ps")] / 1000, rel=1e-6)


def adder():
    return make_store("fa_1", ["A", "B", "CIN"], {"COUT": "(A & B) | (A & CIN) | (B & CIN)", "SUM": "A ^ B ^ CIN"})


def test_energy_split_adds_up_to_the_pattern_once(tmp_path):
    cell, manifest, arrays = adder()
    store.save_char(cell, CORNER, manifest, arrays, tmp_path)
    path = tmp_path / "fa.lib"
    liberty.write_library([store.load_char(cell.name, CORNER.name, tmp_path)], CORNER, path)
    found = liberty_reader.read_tables(path)[PREFIX + "fa_1"]

    def power(output, pin, when, name):
        (group,) = [group for group in found["internal_power"] if group["pin"] == output and group["related_pin"] == pin
                    and group["when"] == when]
        return table(group, name) * 1000

    # A with B and CIN low switches SUM alone: its group holds the loaded run's energy
    assert power("SUM", "A", "!B&!CIN", "rise_power") == pytest.approx(arrays[key("A:!B&!CIN", "SUM", "rise", "energy_fj")], rel=1e-6)
    assert "A:!B&!CIN" not in manifest["open"]

    # A with B high and CIN low switches both: a rising A makes SUM fall and COUT rise, and the two
    # groups at any pair of loads add up to the loaded runs less the open one, which they would count twice
    both = "A:B&!CIN"
    assert both in manifest["open"]
    total = power("SUM", "A", "B&!CIN", "fall_power")[:, :, None] + power("COUT", "A", "B&!CIN", "rise_power")[:, None, :]
    expected = (arrays[key(both, "SUM", "rise", "energy_fj")][:, :, None] + arrays[key(both, "COUT", "rise", "energy_fj")][:, None, :]
                - arrays[key(both, "", "rise", "energy_fj")][:, :, None])
    assert total == pytest.approx(expected, rel=1e-6)
    naive = (arrays[key(both, "SUM", "rise", "energy_fj")][:, :, None] + arrays[key(both, "COUT", "rise", "energy_fj")][:, None, :])
    assert not np.allclose(total, naive, rtol=1e-3)

    # each output's group holds its own run less half the open run, not one of them the whole of it
    half = 0.5 * arrays[key(both, "", "rise", "energy_fj")]
    assert power("SUM", "A", "B&!CIN", "fall_power") == pytest.approx(arrays[key(both, "SUM", "rise", "energy_fj")] - half, rel=1e-6)
    assert power("COUT", "A", "B&!CIN", "rise_power") == pytest.approx(arrays[key(both, "COUT", "rise", "energy_fj")] - half, rel=1e-6)

    # a store without the open run fails, naming the arc
    del arrays[key(both, "", "rise", "energy_fj")]
    store.save_char(cell, CORNER, manifest, arrays, tmp_path)
    with pytest.raises(RunError, match=r"A-(SUM|COUT)/(rise|fall) when B&!CIN: the store has no A:B&!CIN\|\|rise\|energy_fj"):
        liberty.write_library([store.load_char(cell.name, CORNER.name, tmp_path)], CORNER, path)


def test_internal_power_per_state_and_mean(tables):
    _, _, arrays = mux()
    cell = tables[PREFIX + "mux2i_1"]
    first, second = arrays[key("A0:!A1&!S", "Y", "fall", "energy_fj")], arrays[key("A0:A1&!S", "Y", "fall", "energy_fj")]
    assert table(groups(cell, "internal_power", "A0", "A1&!S")[0], "rise_power") == pytest.approx(second / 1000, rel=1e-6)
    assert table(groups(cell, "internal_power", "A0", "")[0], "rise_power") == pytest.approx((first + second) / 2000, rel=1e-6)
    assert len(groups(cell, "internal_power", "S")) == 3

    # check quiet transitions on the input pins
    quiet = [group for group in cell["internal_power"] if group["pin"] == "S"]
    assert {group["when"] for group in quiet} == {"!A0&!A1", "A0&A1"}
    (group,) = [group for group in quiet if group["when"] == "A0&A1"]
    index_1, index_2, values = group["tables"]["fall_power"]
    assert index_1 == pytest.approx(SLEWS / 1000) and index_2 == []
    assert values == pytest.approx(arrays[key("S:A0&A1", "", "fall", "energy_fj")][:, 0] / 1000, rel=1e-6)
    assert len([group for group in cell["internal_power"] if group["pin"] == "A0"]) == 2


def test_leakage_states_follow_input_order(tables):
    cell = tables[PREFIX + "mux2i_1"]
    assert [entry["when"] for entry in cell["leakage"]][:3] == ["!A0&!A1&!S", "!A0&!A1&S", "!A0&A1&!S"]
    assert cell["leakage"][5]["value"] == pytest.approx(4.2)
    assert cell["cell_leakage_power"] == pytest.approx(0.7 * 4.5)


# refusals and exclusions


def test_nan_in_a_table_names_the_arc(tmp_path):
    _, manifest, arrays = mux()
    arrays[key("S:A0&!A1", "Y", "fall", "slew_ps")][2, 1] = np.nan
    with pytest.raises(RunError, match=r"mux2i_1 arc S-Y/fall when A0&!A1.*at slew 160 ps, load 4 fF"):
        liberty.write_library([(manifest, arrays)], CORNER, tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_nan_in_a_quiet_table_names_the_pin(tmp_path):
    _, manifest, arrays = mux()
    arrays[key("A1:!A0&!S", "", "rise", "energy_fj")][0, 0] = np.nan
    with pytest.raises(RunError, match=r"arc A1/quiet when !A0&!S"):
        liberty.write_library([(manifest, arrays)], CORNER, tmp_path / "bad.lib")


def test_excluded_arcs_are_left_out(tmp_path):
    _, manifest, arrays = mux()
    manifest["excluded_arcs"] = ["A0-Y/rise", "A1-Y/rise", "A1-Y/fall"]
    arrays[key("A0:A1&!S", "Y", "fall", "delay_ps")][:] = np.nan
    del arrays[key("A1:!A0&S", "Y", "rise", "slew_ps")]
    path = tmp_path / "excluded.lib"
    liberty.write_library([(manifest, arrays)], CORNER, path)
    cell = liberty_reader.read_tables(path)[PREFIX + "mux2i_1"]

    assert groups(cell, "timing", "A1") == [] and groups(cell, "internal_power", "A1") == []
    a0 = groups(cell, "timing", "A0")
    assert len(a0) == 3
    # the output falls as the related pin rises, so its receiver capacitance is of a rising input alone
    assert all(set(group["tables"]) == {"cell_fall", "fall_transition", "receiver_capacitance1_rise",
                                        "receiver_capacitance2_rise"} for group in a0)
    assert all(set(group["tables"]) == {"fall_power"} for group in groups(cell, "internal_power", "A0"))
    assert {group["when"] for group in groups(cell, "timing", "S")} == {"", "!A0&A1", "A0&!A1"}


def test_store_of_another_corner_is_refused(tmp_path):
    _, manifest, arrays = inverter()
    with pytest.raises(UsageError, match="tt_025C_1v80"):
        liberty.write_library([(manifest, arrays)], Corner("ss_100C_1v60", "ss", 1.6, 100.0), tmp_path / "x.lib")


# reader


def test_reader_refuses_truncated_file(library, tmp_path):
    text = library.read_text()
    for cut in (len(text) // 2, len(text) - 3):
        path = tmp_path / "cut.lib"
        path.write_text(text[:cut])
        with pytest.raises(RunError):
            liberty_reader.read_tables(path)


def test_reader_refuses_short_values_row(library, tmp_path):
    text = library.read_text()
    start = text.index("cell_rise")
    row = text.index('"', start)
    comma = text.index(",", row)
    path = tmp_path / "short.lib"
    path.write_text(text[:row + 1] + text[comma + 1:])
    with pytest.raises(RunError, match="values are"):
        liberty_reader.read_tables(path)


def test_reader_refuses_unparsable_number(library, tmp_path):
    text = library.read_text()
    row = text.index('"', text.index("cell_fall"))
    path = tmp_path / "garbled.lib"
    path.write_text(text[:row + 1] + "0.0x1" + text[row + 1:])
    with pytest.raises(RunError, match="can't read a number"):
        liberty_reader.read_tables(path)


def test_reader_filters_cells(library):
    found = liberty_reader.read_tables(library, cells=[PREFIX + "mux2i_1"])
    assert list(found) == [PREFIX + "mux2i_1"]
    with pytest.raises(RunError, match="no cell"):
        liberty_reader.read_tables(library, cells=[PREFIX + "nand3_1"])


def test_reader_takes_kit_clkinv_8():
    path = kit.kit_liberty(Cell("clkinv_8", PREFIX, ["A"], {"Y": "!A"}, kit="sky130A"), CORNER.name)
    cell = liberty_reader.read_tables(path, cells=[PREFIX + "clkinv_8"])[PREFIX + "clkinv_8"]
    assert cell["area"] == pytest.approx(16.2656)
    assert cell["pins"]["A"]["rise_capacitance"] == pytest.approx(0.021581)
    (timing,) = cell["timing"]
    assert timing["sense"] == "negative_unate"

    # third slew and load of cell_fall
    index_1, index_2, values = timing["tables"]["cell_fall"]
    assert values.shape == (7, 7)
    assert index_1[2] == pytest.approx(0.0531329) and index_2[2] == pytest.approx(0.00701619)
    assert values[2, 2] == pytest.approx(0.0380752)


# interpolation

AXIS_1 = [0.01, 0.04, 0.16]
AXIS_2 = [0.001, 0.004, 0.016]
VALUES = [[1.0, 4.0, 2.0], [3.0, 9.0, 5.0], [7.0, 6.0, 12.0]]


def corners(v00, v10, v01, v11, t, u):
    return (1 - t) * (1 - u) * v00 + t * (1 - u) * v10 + (1 - t) * u * v01 + t * u * v11


def test_bilinear_inside():
    # x in the first interval, y in the second
    t, u = (0.02 - 0.01) / 0.03, (0.007 - 0.004) / 0.012
    expected = corners(4.0, 9.0, 2.0, 5.0, t, u)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.02, 0.007) == pytest.approx(expected)
    assert expected == pytest.approx(5.0)


def test_bilinear_last_interval():
    t, u = (0.1 - 0.04) / 0.12, (0.013 - 0.004) / 0.012
    expected = corners(9.0, 6.0, 5.0, 12.0, t, u)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.1, 0.013) == pytest.approx(expected)
    assert expected == pytest.approx(8.25)


def test_bilinear_grid_point():
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.04, 0.016) == pytest.approx(5.0)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.16, 0.016) == pytest.approx(12.0)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.01, 0.001) == pytest.approx(1.0)


def test_bilinear_extrapolates_from_edge_intervals():
    # x beyond the last slew, y below the first load
    t, u = (0.22 - 0.04) / 0.12, (0.0005 - 0.001) / 0.003
    expected = corners(3.0, 7.0, 9.0, 6.0, t, u)
    assert bilinear(AXIS_1, AXIS_2, VALUES, 0.22, 0.0005) == pytest.approx(expected)
    assert expected == pytest.approx(9.75)
