"""Findings against the kit's library"""

import csv
import io
import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ucell_droop import config, findings
from ucell_droop.errors import RunError
from ucell_droop.findings import (FAST_ABOVE, FAST_BELOW, FAST_HIGH, HIGH_V, LOW_V, SLOW_HIGH, SLOW_LOW, TYPICAL,
                                  Entry, Found, Runs)
from ucell_droop.liberty_reader import Table

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def cells():
    return config.load_cells()[1]


@pytest.fixture(scope="module")
def nand3_kits(cells):
    """nand3_1's tables in each of the six kit libraries, each file read once."""
    kits, where = {}, {}
    for name in findings.KIT_CORNERS:
        print(f"reading the kit's {name} library for nand3_1", flush=True)
        path, kits[name] = findings.kit_cell(cells["nand3_1"], name)
        where[name] = str(path)
    return kits, where


class FakeRuns:
    """Measured edges by handle, as Runs.edge hands them to the judges."""

    def __init__(self):
        self.edges = {}

    def put(self, handle, rise, fall):
        self.edges[handle] = {"rise": rise, "fall": fall}

    def edge(self, handle, input_edge):
        return self.edges[handle][input_edge]


def charge(rise_fc, fall_fc):
    return SimpleNamespace(delay=1e-11, q_vpwr=rise_fc * 1e-15), SimpleNamespace(delay=1e-11, q_vpwr=fall_fc * 1e-15)


def put_delay(runs, handle, pattern, output, out_edge, delay_ps, other_ps=500.0):
    """Give a run the delay of one output edge; the input edge that makes the other one gets other_ps."""
    edges = {}
    for input_edge in config.EDGES:
        value = delay_ps if pattern.output_edge(output, input_edge) == out_edge else other_ps
        edges[input_edge] = SimpleNamespace(delay=value * 1e-12, q_vpwr=0.0)
    runs.put(handle, edges["rise"], edges["fall"])


def flat(value, slews=(0.01, 0.1, 1.0), loads=(0.001, 0.01, 0.1)):
    return Table(list(slews), list(loads), np.full((len(slews), len(loads)), float(value)))


def timing(pin, output, value, sense="negative_unate"):
    return {"output": output, "related_pin": pin, "when": "", "sdf_cond": "", "sense": sense, "type": "",
            "tables": {"cell_rise": flat(value), "cell_fall": flat(value)}, "vectors": {}}


def power(pin, output, rise=0.01, fall=-0.005):
    return {"pin": output, "related_pin": pin, "when": "", "tables": {"rise_power": flat(rise), "fall_power": flat(fall)}}


# charge per cycle


def test_kit_charge_of_nand3_entry(nand3_kits, cells):
    # copied from the kit's tt_025C_1v80 library, nand3_1 pin Y, internal_power related_pin A,
    # rise_power and fall_power at index_1[2] = 0.0531329300 ns and index_2[4] = 0.0220565300 pF
    slew_ns, load_pf = 0.0531329300, 0.0220565300
    rise_pj, fall_pj = 0.0398274000, -0.0307572000
    vdd = 1.8

    # sum the cycle's energy with the load's C V^2, then divide by the supply
    energy_pj = rise_pj + fall_pj + load_pf * vdd * vdd
    worked = energy_pj / vdd * 1000.0
    assert worked == pytest.approx(44.7409, abs=1e-3)

    # read the same entry through the reader
    kits, where = nand3_kits
    assert Path(where[TYPICAL]) == Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(TYPICAL)
    group = next(group for group in kits[TYPICAL]["internal_power"] if group["pin"] == "Y" and group["related_pin"] == "A")
    rise, fall = group["tables"]["rise_power"], group["tables"]["fall_power"]
    i, j = rise.index_1.index(slew_ns), rise.index_2.index(load_pf)
    assert (rise.values[i, j], fall.values[i, j]) == (rise_pj, fall_pj)
    result = findings.kit_charge_fc(rise.values[i, j], fall.values[i, j], rise.index_2[j], vdd)
    print(f"kit charge of nand3_1 A-Y at {slew_ns} ns, {load_pf} pF: {result:.4f} fC (worked from the file {worked:.4f})")
    assert result == pytest.approx(worked, rel=1e-9)


@pytest.mark.parametrize("error_fc, flagged", [(2.001, True), (1.999, False), (-2.001, True), (-1.999, False)])
def test_charge_flag_at_two_fc(cells, error_fc, flagged):
    cell = cells["nand3_1"]
    pattern = cell.pattern("A:B&C")
    rise, fall, load = 0.0398274, -0.0307572, 0.02205653
    expected = findings.kit_charge_fc(rise, fall, load, 1.8)

    # split the project's charge over the two edges
    runs = FakeRuns()
    project = expected + error_fc
    runs.put("loaded", *charge(0.8 * project, 0.2 * project))
    planned = [(pattern, "Y", 0.05313293, load, rise, fall, "loaded", None)]
    found = Found()
    findings.judge_charge(cell, planned, runs, 1.8, found)

    entry, = found.entries
    print(f"charge error {entry.error:+.4f} fC, flagged {entry.flagged}")
    assert entry.kind == "charge" and entry.unit == "fC"
    assert entry.kit == pytest.approx(expected) and entry.project == pytest.approx(project)
    assert entry.error == pytest.approx(error_fc, abs=1e-9)
    assert entry.flagged is flagged
    assert (entry.slew_ps, entry.load_ff) == pytest.approx((53.13293, 22.05653))


def test_charge_of_a_two_output_pattern_takes_half_the_open_run(cells):
    cell = cells["fa_1"]
    pattern = cell.pattern("A:!B&CIN")
    expected = findings.kit_charge_fc(0.02, -0.01, 0.01, 1.8)

    # load the group's run with the kit's charge plus 1.5 fC and open 3 fC more
    runs = FakeRuns()
    runs.put("loaded", *charge(expected + 4.5, 0.0))
    runs.put("open", *charge(2.0, 1.0))
    found = Found()
    findings.judge_charge(cell, [(pattern, "COUT", 0.1, 0.01, 0.02, -0.01, "loaded", "open")], runs, 1.8, found)
    assert found.entries[0].error == pytest.approx(3.0)
    assert found.entries[0].flagged


# supply slope


def test_log_slope_worked():
    # 100 ps at 1.60 V and 90 ps at 1.76 V
    assert findings.log_slope(100.0, 90.0) == pytest.approx(-0.6585032, abs=1e-6)
    assert findings.log_slope(90.0, 100.0) == pytest.approx(0.6585032, abs=1e-6)
    assert (LOW_V, HIGH_V) == (1.60, 1.76)


@pytest.mark.parametrize("slow, fast", [(-1.0, -0.5), (-0.5, -1.0)])
@pytest.mark.parametrize("offset, distance", [(0.0201, 0.0201), (0.0199, 0.0199), (-0.0201, 0.0201), (-0.0199, 0.0199)])
def test_outside_the_kit_range(slow, fast, offset, distance):
    lower, upper = min(slow, fast), max(slow, fast)
    slope = upper + offset if offset > 0 else lower + offset
    assert findings.outside(slope, slow, fast) == pytest.approx(distance, abs=1e-12)
    assert findings.outside(0.5 * (slow + fast), slow, fast) == 0.0
    assert findings.outside(upper - abs(offset), slow, fast) == 0.0
    assert findings.outside(lower + abs(offset), slow, fast) == 0.0


def slope_kit_delays(slow, fast, slow_ps=100.0, fast_ps=50.0):
    """Kit delays whose slow and fast slopes are given; the ff delays at 1.56 and 1.65 V lie on a line
    through fast_ps at 1.60 V."""
    step = findings.HIGH_V - findings.LOW_V
    return {SLOW_LOW: slow_ps, SLOW_HIGH: slow_ps * math.exp(slow * step), FAST_HIGH: fast_ps * math.exp(fast * step),
            FAST_BELOW: fast_ps + 0.04 * 30.0, FAST_ABOVE: fast_ps - 0.05 * 30.0}


@pytest.mark.parametrize("slow, fast", [(-1.0, -0.5), (-0.5, -1.0)])
@pytest.mark.parametrize("offset, flagged", [
    (0.0201, True), (0.0199, False), (-0.0201, True), (-0.0199, False), (None, False)])
def test_slope_flag_through_judge(cells, slow, fast, offset, flagged):
    cell = cells["nand3_1"]
    pattern = cell.pattern("A:B&C")
    lower, upper = min(slow, fast), max(slow, fast)
    slope = 0.5 * (lower + upper) if offset is None else upper + offset if offset > 0 else lower + offset

    # time the project's output rise at both supplies
    runs = FakeRuns()
    low_ps = 80.0
    put_delay(runs, "low", pattern, "Y", "rise", low_ps)
    put_delay(runs, "high", pattern, "Y", "rise", low_ps * math.exp(slope * (HIGH_V - LOW_V)))
    handles = {LOW_V: "low", HIGH_V: "high"}
    planned = [("inside", "A", "Y", "rise", 53.1, 3.3, (pattern, slope_kit_delays(slow, fast), handles))]
    found = Found()
    findings.judge_slopes(cell, planned, runs, found)

    entry, = found.entries
    print(f"slope {entry.project:.4f} /V against {lower} to {upper}: {entry.error:.4f} outside, flagged {entry.flagged}")
    assert entry.project == pytest.approx(slope, abs=1e-9)
    assert entry.kit == pytest.approx(0.5 * (slow + fast), abs=1e-9)
    assert entry.error == pytest.approx(0.0 if offset is None else abs(offset), abs=1e-9)
    assert entry.flagged is flagged
    assert entry.arc == "A:B&C A-Y/rise"


# side states


@pytest.mark.parametrize("delays, flagged", [
    ((100.0, 89.9), True), ((89.9, 100.0), True), ((100.0, 90.1), False), ((90.1, 100.0), False)])
def test_spread_at_ten_percent(delays, flagged):
    assert (findings.spread(list(delays)) > findings.SPREAD) is flagged
    assert findings.spread(list(delays)) == pytest.approx((100.0 - min(delays)) / 100.0)


@pytest.mark.parametrize("name, pin", [("mux2i_1", "A0"), ("a22oi_2", "A1")])
@pytest.mark.parametrize("slower_first", [True, False])
@pytest.mark.parametrize("fastest, flagged", [(89.9, True), (90.1, False)])
def test_side_state_flag_through_judge(cells, name, pin, slower_first, fastest, flagged):
    cell = cells[name]
    patterns = [pattern for pattern in cell.patterns if pattern.pin == pin]
    assert len(patterns) >= 2

    # give the slowest state 100 ps and the others down to the fastest
    delays = [100.0] + [fastest] * (len(patterns) - 1)
    if not slower_first:
        delays.reverse()
    runs = FakeRuns()
    handles = []
    for number, (pattern, delay) in enumerate(zip(patterns, delays)):
        put_delay(runs, number, pattern, "Y", "fall", delay)
        handles.append((pattern, number))
    found = Found()
    findings.judge_side_states(cell, [(pin, "Y", "fall", 53.1, 3.3, handles)], runs, found)

    entry, = found.entries
    slowest = patterns[delays.index(100.0)].key
    print(f"{name} {pin}: spread {entry.error:.3f}% flagged {entry.flagged}, slowest {slowest}")
    assert entry.error == pytest.approx(100.0 - fastest)
    assert (entry.kit, entry.project) == pytest.approx((100.0, fastest))
    assert entry.flagged is flagged
    assert entry.unit == f"% (slowest {slowest})"
    assert entry.arc == f"{pin}-Y/fall"


def test_side_states_of_opposite_sense_take_their_own_input_edge(cells):
    cell = cells["mux2i_1"]
    inverting, following = cell.pattern("S:!A0&A1"), cell.pattern("S:A0&!A1")

    # the output rise comes from S falling in one state and S rising in the other
    runs = FakeRuns()
    put_delay(runs, "inverting", inverting, "Y", "rise", 100.0, other_ps=100.0 * 0.5)
    put_delay(runs, "following", following, "Y", "rise", 80.0, other_ps=100.0)
    found = Found()
    findings.judge_side_states(cell, [("S", "Y", "rise", 10.0, 1.0, [(inverting, "inverting"), (following, "following")])],
                               runs, found)
    assert found.entries[0].error == pytest.approx(20.0)


# interpolation


def test_ff_delay_at_1v60():
    # 50 ps at 1.56 V and 41 ps at 1.65 V fall 1 ps each 10 mV
    assert findings.between_supplies(50.0, 41.0) == pytest.approx(46.0)
    assert findings.between_supplies(50.0, 41.0, vdd=1.65) == pytest.approx(41.0)


SMALL = Table([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 20.0]]))


def test_bilinear_at_in_the_last_interval():
    # u = 0.75 along index_1 (2 to 4) and v = 0.25 along index_2 (20 to 40)
    worked = 0.25 * 0.75 * 5.0 + 0.75 * 0.75 * 11.0 + 0.75 * 0.25 * 20.0 + 0.25 * 0.25 * 9.0
    assert worked == pytest.approx(11.4375)
    assert findings.at(SMALL, 3.5, 25.0) == pytest.approx(worked)

    # check the first interval and the corners
    assert findings.at(SMALL, 1.5, 15.0) == pytest.approx(0.25 * (1.0 + 2.0 + 3.0 + 5.0))
    assert findings.at(SMALL, 4.0, 40.0) == pytest.approx(20.0)
    assert findings.at(SMALL, 1.0, 10.0) == pytest.approx(1.0)


@pytest.mark.parametrize("slew, load", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 40.01)])
def test_at_outside_the_index_is_an_error(slew, load):
    with pytest.raises(RunError, match="outside the table's index"):
        findings.at(SMALL, slew, load)


# kit input errors


def test_missing_kit_file_names_it(cells, tmp_path, monkeypatch):
    missing = tmp_path / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    monkeypatch.setattr(findings.kit, "kit_liberty", lambda cell, corner: missing)
    with pytest.raises(RunError, match=re.escape(str(missing))):
        findings.kit_cell(cells["nand3_1"], SLOW_LOW)

    # check that the whole cell stops before it plans a run
    typical = config.load_corners()[TYPICAL]
    with pytest.raises(RunError, match=re.escape(str(missing))):
        findings.cell_findings(cells["nand3_1"], typical)


GARBLED = """library (garbled) {
  lu_table_template (delay_template) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell ("sky130_fd_sc_hd__nand3_1") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.03", "0.04");
        }
      }
    }
  }
}
"""


def test_garbled_kit_table_names_the_file_and_the_table(cells, tmp_path, monkeypatch):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(GARBLED)
    monkeypatch.setattr(findings.kit, "kit_liberty", lambda cell, corner: path)
    with pytest.raises(RunError) as caught:
        findings.kit_cell(cells["nand3_1"], TYPICAL)
    print(f"garbled table: {caught.value}")
    assert "cell_rise" in str(caught.value)
    assert str(path) in str(caught.value)


def test_kit_file_cut_short_names_the_file(cells, tmp_path, monkeypatch):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(GARBLED[:GARBLED.index("values")])
    monkeypatch.setattr(findings.kit, "kit_liberty", lambda cell, corner: path)
    with pytest.raises(RunError, match=re.escape(str(path))):
        findings.kit_cell(cells["nand3_1"], TYPICAL)


def test_arc_the_kit_lacks_is_named(cells):
    cell = cells["nand3_1"]
    tables = {"timing": [timing("A", "Y", 0.05), timing("B", "Y", 0.05)],
              "internal_power": [power("A", "Y"), power("B", "Y")]}
    with pytest.raises(RunError, match="kit.lib has no timing arc C-Y"):
        findings.timing_group(tables, "C", "Y", "kit.lib")
    with pytest.raises(RunError, match="kit.lib has no timing arc C-Y"):
        findings.plan_side_states(cell, tables, Runs(cell, config.grid_of(cell)), config.load_corners()[TYPICAL], "kit.lib")

    # check the power groups
    runs = Runs(cell, config.grid_of(cell))
    with pytest.raises(RunError, match="kit.lib has no internal_power of C-Y"):
        findings.plan_charge(cell, tables, runs, config.load_corners()[TYPICAL], "kit.lib")
    tables["internal_power"].append(power("C", "Y"))
    del tables["internal_power"][0]["tables"]["fall_power"]
    with pytest.raises(RunError, match="kit.lib internal_power of A-Y .*lacks rise_power or fall_power"):
        findings.plan_charge(cell, tables, runs, config.load_corners()[TYPICAL], "kit.lib")

    # drop a delay table
    del tables["timing"][0]["tables"]["cell_fall"]
    with pytest.raises(RunError, match="kit.lib timing arc A-Y has no cell_fall"):
        findings.timing_group(tables, "A", "Y", "kit.lib")


# entries left out


@pytest.mark.parametrize("delay_ps", [0.0, -3.0])
def test_side_state_with_no_delay_is_left_out(cells, delay_ps):
    cell = cells["mux2i_1"]
    patterns = [cell.pattern("A0:!A1&!S"), cell.pattern("A0:A1&!S")]
    runs = FakeRuns()
    put_delay(runs, 0, patterns[0], "Y", "rise", 100.0)
    put_delay(runs, 1, patterns[1], "Y", "rise", delay_ps)
    found = Found()
    findings.judge_side_states(cell, [("A0", "Y", "rise", 10.0, 1.0, [(patterns[0], 0), (patterns[1], 1)])], runs, found)
    assert found.entries == []
    assert len(found.left_out["side-state"]) == 1
    assert "A0-Y/rise" in found.left_out["side-state"][0]


@pytest.mark.parametrize("where", ["project", SLOW_HIGH, "ff at 1.60 V"])
@pytest.mark.parametrize("delay_ps", [0.0, -3.0])
def test_slope_with_no_delay_is_left_out(cells, where, delay_ps):
    cell = cells["nand3_1"]
    pattern = cell.pattern("A:B&C")
    kit_delays = slope_kit_delays(-1.0, -0.5)
    runs = FakeRuns()
    put_delay(runs, "low", pattern, "Y", "fall", 80.0)
    put_delay(runs, "high", pattern, "Y", "fall", delay_ps if where == "project" else 70.0)
    if where == "ff at 1.60 V":
        kit_delays[FAST_BELOW] = kit_delays[FAST_ABOVE] = delay_ps
    elif where != "project":
        kit_delays[where] = delay_ps
    found = Found()
    planned = [("inside", "A", "Y", "fall", 10.0, 1.0, (pattern, kit_delays, {LOW_V: "low", HIGH_V: "high"})),
               ("outside", "A", "Y", "fall", 5000.0, 1.0, [SLOW_HIGH, FAST_HIGH])]
    findings.judge_slopes(cell, planned, runs, found)
    assert found.entries == []
    assert len(found.left_out["slope"]) == 2
    assert "A:B&C A-Y/fall" in found.left_out["slope"][0]
    assert SLOW_HIGH in found.left_out["slope"][1]


# the report


def small_found():
    found = Found(files=[Path("/kit/tt.lib"), Path("/kit/ss.lib")])
    for number, error in enumerate([0.5, -2.5, 1.0]):
        found.entries.append(Entry("charge", "nand3_1", "A:B&C Y", 10.0 * (number + 1), 1.0, 40.0, 40.0 + error, error,
                                   abs(error) > findings.CHARGE_FC, "fC"))
    found.entries.append(Entry("slope", "nand3_1", "A:B&C A-Y/rise", 10.0, 1.0, -0.8, -0.79, 0.0, False, "/V outside"))
    found.leave_out("side-state", "nand3_1 A-Y/rise at 10 ps, 1 fF: a state's delay is 0.00 ps")
    return found


def test_report_lines_of_a_small_found():
    lines = findings.report_lines(small_found())
    print("\n".join(lines))
    assert "  /kit/tt.lib" in lines and "  /kit/ss.lib" in lines
    assert "charge: 3 entries compared, 1 flagged on 1 arcs, 0 left out (limit 2 fC per cycle)" in lines
    assert any(line.startswith("slope: 1 entries compared, 0 flagged on 0 arcs, 0 left out") for line in lines)
    assert any(line.startswith("side-state: 0 entries compared, 0 flagged on 0 arcs, 1 left out") for line in lines)
    assert "  left out: nand3_1 A-Y/rise at 10 ps, 1 fF: a state's delay is 0.00 ps" in lines

    # check the flagged arc and its histogram
    heading = lines.index("nand3_1 charge A:B&C Y: 1 of 3 entries flagged; worst -2.5 fC at 20 ps and 1 fF "
                          "(kit 40, ngspice 37.5)")
    rows = lines[heading + 1:heading + 9]
    assert all(" to " in row and "|" in row for row in rows)
    assert sum(int(row.split()[-1]) for row in rows) == 3
    assert not any(line.startswith("nand3_1 slope") for line in lines)
    assert "No entry is flagged." not in lines


def test_report_of_nothing_flagged():
    found = Found()
    found.entries.append(Entry("slope", "nand3_1", "A:B&C A-Y/rise", 10.0, 1.0, -0.8, -0.79, 0.0, False, "/V outside"))
    assert findings.report_lines(found)[-1] == "No entry is flagged."


def test_csv_of_a_small_found():
    rows = list(csv.reader(io.StringIO(findings.csv_text(small_found()))))
    assert rows[0] == ["kind", "cell", "arc", "slew_ps", "load_ff", "kit", "ngspice", "error", "unit", "flagged",
                       "kit_pin_power_fc"]
    assert len(rows) == 5
    assert rows[2] == ["charge", "nand3_1", "A:B&C Y", "20", "1", "40", "37.5", "-2.5", "fC", "1", ""]
    assert rows[4][0] == "slope" and rows[4][-2] == "0"


def test_kit_pin_power_of_nand3_entry(nand3_kits, cells):
    # pin A's own internal_power at its first slew, 0.01 ns, from the kit file: rise -0.0037102 pJ, fall
    # 0.0047191 pJ, and no when, so it holds in the switching state too
    kits, _ = nand3_kits
    pattern = cells["nand3_1"].pattern("A:B&C")
    expected = 1000.0 * (-0.0037102 + 0.0047191) / 1.8
    assert findings.pin_charge_fc(kits[TYPICAL], pattern, 0.01, 1.8) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(0.5605, abs=1e-4)


def test_write_report(tmp_path):
    lines, plots = findings.write_report(small_found(), tmp_path)
    reports = tmp_path / "reports"
    print(f"wrote {len(plots)} plots in {reports}")
    assert (reports / "findings.txt").read_text() == "\n".join(lines) + "\n"
    assert (reports / "findings.csv").read_text() == findings.csv_text(small_found())
    assert sorted(path.name for path in (reports / "findings").iterdir()) == sorted(
        ["charge_nand3_1_A_B_C_Y.png", "slope_nand3_1_A_B_C_A_Y_rise.png"])
    for path in plots:
        assert path.read_bytes()[:8] == PNG_SIGNATURE


# sense of a kit arc


def sense_kits(cell, positive, negative):
    """Tables of mux2i_1 at every kit corner, its S-Y arc split by sense as the kit writes it."""
    tables = {"timing": [timing("A0", "Y", 50.0), timing("A1", "Y", 50.0), timing("S", "Y", negative, "negative_unate"),
                         timing("S", "Y", positive, "positive_unate")],
              "internal_power": [power(pin, "Y") for pin in cell.inputs]}
    return {name: tables for name in findings.KIT_CORNERS}, {name: f"{name}.lib" for name in findings.KIT_CORNERS}


def test_slope_of_a_following_state_reads_the_positive_unate_arc(cells):
    cell = cells["mux2i_1"]
    kits, where = sense_kits(cell, positive=30.0, negative=70.0)
    cold = config.Corner("tt_n40C_1v80", "tt", 1.8, -40.0)
    planned = findings.plan_slopes(cell, kits, Runs(cell, config.grid_of(cell)), cold, where)

    # check each state's kit delays against its own sense's group
    for place, pin, _, _, _, _, detail in planned:
        if place != "inside" or pin != "S":
            continue
        pattern, kit_delays, _ = detail
        expected = 30.0 if dict(pattern.outputs)["Y"] > 0 else 70.0
        assert kit_delays[SLOW_LOW] == expected, f"{pattern.key} read the kit's other S-Y arc"


def test_side_states_are_compared_within_one_kit_arc(cells):
    cell = cells["mux2i_1"]
    kits, where = sense_kits(cell, positive=30.0, negative=70.0)
    runs = Runs(cell, config.grid_of(cell))
    planned = findings.plan_side_states(cell, kits[TYPICAL], runs, config.load_corners()[TYPICAL], where[TYPICAL])

    # the kit times each S state in its own arc, so no S entry has states of both senses
    for pin, _, _, _, _, handles in planned:
        senses = {dict(pattern.outputs)["Y"] for pattern, _ in handles}
        assert len(senses) == 1, f"{pin}-Y compares states of both senses under one kit arc"


# the real kit


def test_nand3_planning_on_the_kit(nand3_kits, cells):
    cell = cells["nand3_1"]
    kits, where = nand3_kits
    typical = config.load_corners()[TYPICAL]
    cold = config.Corner("tt_n40C_1v80", typical.process, typical.vdd, findings.COLD_C)
    runs = Runs(cell, config.grid_of(cell))

    charge_plan = findings.plan_charge(cell, kits[TYPICAL], runs, typical, where[TYPICAL])
    states = findings.plan_side_states(cell, kits[TYPICAL], runs, typical, where[TYPICAL])
    slopes = findings.plan_slopes(cell, kits, runs, cold, where)
    wanted = {corner: len(corner_runs) for corner, corner_runs in runs.wanted.items()}
    print(f"nand3_1: {len(charge_plan)} charge, {len(states)} side-state, {len(slopes)} slope entries; runs {wanted}")

    # count the ss_n40C_1v60 points inside every other library's index
    slow = next(group for group in kits[SLOW_LOW]["timing"] if group["related_pin"] == "A")["tables"]["cell_rise"]
    others = [next(group for group in kits[name]["timing"] if group["related_pin"] == "A")["tables"]["cell_rise"]
              for name in (SLOW_HIGH, FAST_HIGH, FAST_BELOW, FAST_ABOVE)]
    inside = [(slew, load) for slew in slow.index_1 for load in slow.index_2
              if all(table.index_1[0] <= slew <= table.index_1[-1] and table.index_2[0] <= load <= table.index_2[-1]
                     for table in others)]
    assert 0 < len(inside) < 49

    # three arcs of 49 charge entries, no side states and two edges of every slope entry
    assert len(charge_plan) == 3 * 49
    assert states == []
    assert len(slopes) == 3 * 2 * 49
    assert sum(place == "inside" for place, *_ in slopes) == 3 * 2 * len(inside)
    assert wanted[typical] == 3 * 49
    # both supplies run at the cold corner, which keeps the typical supply for the runs' step and gap
    assert wanted[cold] == 2 * 3 * len(inside)
    assert sorted({run.vdd for run in runs.wanted[cold]}) == [LOW_V, HIGH_V]
    assert sum(wanted.values()) == 3 * 49 + 2 * 3 * len(inside)

    # check that the kit's charge entry pairs rise and fall at one index point
    pattern, output, slew, load, rise, fall, handle, opened = charge_plan[0]
    assert (pattern.key, output, opened) == ("A:B&C", "Y", None)
    assert handle[0] == typical and handle[1].vdd == typical.vdd


def test_a_failed_run_at_a_kit_entry_fails_naming_it(cells, monkeypatch):
    cell = cells["nand3_1"]
    runs = Runs(cell, config.grid_of(cell))
    typical = config.load_corners()[TYPICAL]
    runs.timed(typical, cell.patterns[0], "Y", 10.0, 0.5, typical.vdd)
    failed = (("", f"{cell.name} A:B&C Y at 10 ps, 0.5 fF, 1.8 V: the output never crossed 50%"),)
    monkeypatch.setattr(findings.simulate, "simulate", lambda *arguments, **named: (None, ["key"], list(failed)))
    with pytest.raises(RunError, match="1 kit point run\\(s\\) of nand3_1 at tt_025C_1v80 failed: .*at 10 ps, 0.5 fF"):
        runs.simulate()
