"""Pin capacitance behind the reference driver, on rows and pairs whose answers are worked out here"""

import numpy as np
import pytest

from ucell_droop import config, pin_load
from ucell_droop.errors import RunError
from ucell_droop.store import table_key

# the driver's delay and slew at uneven loads, no three of them on one line
LOADS = [1.0, 2.0, 4.0, 8.0]
DELAYS = [12.0, 20.0, 31.0, 60.0]
SLEWS = [25.0, 30.0, 44.0, 70.0]


def receiver(slew):
    return 7.0 + 0.5 * slew


def worked_out(load):
    """The pair's delay at a load, interpolated along the row in the test itself."""
    upper = next(index for index, value in enumerate(LOADS) if value >= load)
    share = (load - LOADS[upper - 1]) / (LOADS[upper] - LOADS[upper - 1])
    delay = DELAYS[upper - 1] + share * (DELAYS[upper] - DELAYS[upper - 1])
    slew = SLEWS[upper - 1] + share * (SLEWS[upper] - SLEWS[upper - 1])
    return delay + receiver(slew)


@pytest.mark.parametrize("load", [1.3, 3.1, 6.0, 7.9])
def test_matched_capacitance_off_the_loads_and_in_the_last_interval(load):
    # 6.0 fF: 31 + 29 / 2 = 45.5 ps and 44 + 26 / 2 = 57 ps, so 45.5 + 7 + 28.5 = 81 ps
    if load == 6.0:
        assert worked_out(load) == pytest.approx(81.0)
    found = pin_load.matched(LOADS, DELAYS, SLEWS, receiver, worked_out(load))
    print(f"{load} fF: pair {worked_out(load):.3f} ps gives {found:.6f} fF")
    assert found == pytest.approx(load, abs=1e-9)


def test_matched_capacitance_at_and_just_past_the_driver_loads():
    low, high = worked_out(LOADS[0]), worked_out(LOADS[-1])
    assert pin_load.matched(LOADS, DELAYS, SLEWS, receiver, low) == pytest.approx(LOADS[0], abs=1e-9)
    assert pin_load.matched(LOADS, DELAYS, SLEWS, receiver, high) == pytest.approx(LOADS[-1], abs=1e-9)
    for target in (low - 1e-6, high + 1e-6):
        with pytest.raises(RunError, match=r"pin A: the pair takes .* outside the .* that the driver's loads 1 to 8 fF"):
            pin_load.matched(LOADS, DELAYS, SLEWS, receiver, target, "pin A: ")


def test_matched_capacitance_of_a_garbled_table_fails():
    with pytest.raises(RunError, match="outside"):
        pin_load.matched(LOADS, DELAYS, SLEWS, lambda slew: float("nan"), 60.0)
    with pytest.raises(RunError, match="not finite"):
        pin_load.matched(LOADS, [12.0, float("nan"), 31.0, 60.0], SLEWS, receiver, 81.0)


def tables_for(cell, delay_ps):
    """Receiver tables of every timed pattern whose delay is delay_ps[(pattern, pin edge)] at any slew and load."""
    slews, loads = np.array([10.0, 1000.0]), np.array([0.5, 5.0])
    tables = {"slew_ps": slews, "load_ff": loads}
    for pattern, output in pin_load.timed_outputs(cell):
        for edge in ("rise", "fall"):
            tables[table_key(pattern.key, output, edge, "delay_ps")] = np.full((2, 2), delay_ps.get((pattern.key, edge), 0.0))
    return tables


@pytest.mark.parametrize("larger", ["A:B", "A:!B"])
def test_each_edge_takes_the_largest_over_the_pin_s_patterns_in_either_order(monkeypatch, tmp_path, larger):
    cell, driver = config.get_cell("xnor2_1"), config.get_cell("nand2_1")
    (tmp_path / "run.raw").write_text("")
    monkeypatch.setattr(pin_load, "stored", lambda *arguments, **options: tmp_path / "run.raw")

    # The pair takes worked_out(3.1) ps from the driver's rising input (a falling pin) on the larger pattern and
    # worked_out(2.5) on the other, and from its falling input (a rising pin) the other way round.
    other = "A:!B" if larger == "A:B" else "A:B"
    targets = {larger: {"rise": worked_out(3.1), "fall": worked_out(2.5)}, other: {"rise": worked_out(2.5), "fall": worked_out(3.1)}}
    for key in ("B:A", "B:!A"):
        targets[key] = {"rise": worked_out(1.5), "fall": worked_out(1.5)}
    monkeypatch.setattr(pin_load, "pair_delays", lambda path, cell, driver, pattern, *rest: targets[pattern.key])

    rows = {edge: (LOADS, DELAYS, SLEWS) for edge in ("rise", "fall")}
    tables = tables_for(cell, {(key, edge): 7.0 for key in targets for edge in ("rise", "fall")})
    when = pin_load.times(50.0, 0.0)
    found = pin_load.measure_cell(cell, driver, config.load_corners()["tt_025C_1v80"], tables, 0.5, when, rows)

    # the receiver's table gives 7 ps at any slew, so each pair is the driver's delay and 7 ps
    print(found)
    expected = {}
    for pattern, values in targets.items():
        for edge, target in values.items():
            pin_edge = "fall" if edge == "rise" else "rise"
            load = pin_load.matched(LOADS, DELAYS, SLEWS, lambda slew: 7.0, target)
            expected.setdefault((pattern[0], pin_edge), []).append(load)
    assert found["A"]["fall"] == pytest.approx(max(expected[("A", "fall")]))
    assert found["A"]["rise"] == pytest.approx(max(expected[("A", "rise")]))
    assert found["B"]["rise"] == pytest.approx(max(expected[("B", "rise")]))
    assert max(expected[("A", "fall")]) > min(expected[("A", "fall")])


def test_missing_pair_run_fails_naming_it(monkeypatch, tmp_path):
    cell, driver = config.get_cell("nand2_1"), config.get_cell("nand2_1")
    monkeypatch.setattr(pin_load, "stored", lambda *arguments, **options: tmp_path / "gone.raw")
    rows = {edge: (LOADS, DELAYS, SLEWS) for edge in ("rise", "fall")}
    with pytest.raises(RunError, match=r"no raw pin load run of nand2_1 A:B, Y"):
        pin_load.measure_cell(cell, driver, None, tables_for(cell, {}), 0.5, pin_load.times(50.0, 0.0), rows)


def test_garbled_pair_run_fails(tmp_path):
    cell = config.get_cell("nand2_1")
    (tmp_path / "cut.raw").write_bytes(b"Title: cut short\nNo. Variables: 4\n")
    with pytest.raises(RunError):
        pin_load.pair_delays(tmp_path / "cut.raw", cell, cell, cell.patterns[0], "Y", 1.8, pin_load.times(50.0, 0.0))
