"""Pin capacitance behind the reference drivers, on rows and pairs whose answers are worked out here"""

import re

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


def pair(fanout, capacitance, receiver_ps=receiver):
    """A pair whose ngspice delay is what the rows give at fanout copies of capacitance."""
    made = pin_load.Pair(np.array(LOADS), np.array(DELAYS), np.array(SLEWS), fanout, receiver_ps, 0.0)
    return pin_load.Pair(made.loads, made.delays, made.slews, fanout, receiver_ps, made.total(capacitance))


def scanned(pairs):
    """The capacitance whose largest error over the pairs is least, by a scan at 1e-3 fF and then at 1e-6 fF
    around the best point."""
    best = 0.5
    for grid in (np.arange(0.5, 8.0, 1e-3), None):
        grid = grid if grid is not None else np.arange(best - 2e-3, best + 2e-3, 1e-6)
        worst = [max(abs(each.error(value)) for each in pairs) for value in grid]
        best = grid[int(np.argmin(worst))]
    return best, min(worst)


@pytest.mark.parametrize("order", [0, 1])
def test_balanced_capacitance_against_a_scan_in_either_order(order):
    # a weak pair matched at 1.3 fF and a pair of fan-out two at 3.1 fF, off the loads and in the last interval
    pairs = [pair(1, 1.3), pair(2, 3.1)]
    if order:
        pairs.reverse()
    found, own, worst = pin_load.balanced(pairs)
    expected, least = scanned(pairs)
    print(f"balanced {found:.6f} fF within {100 * worst:.4f}%, scan {expected:.6f} fF within {100 * least:.4f}%")
    assert sorted(own) == pytest.approx([1.3, 3.1], abs=1e-9)
    assert found == pytest.approx(expected, abs=2e-6) and worst <= least + 1e-9
    assert 1.3 < found < 3.1

    # the two errors are equal and opposite
    errors = sorted(each.error(found) for each in pairs)
    assert errors[0] == pytest.approx(-errors[1], abs=1e-9) and errors[0] < 0.0


def test_balanced_capacitance_of_one_pair_is_its_match_and_of_none_fails():
    found, own, worst = pin_load.balanced([pair(1, 6.0)])
    assert found == pytest.approx(6.0, abs=1e-9) and own == pytest.approx([6.0]) and worst == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(RunError, match="pin A: no pair to match"):
        pin_load.balanced([], "pin A: ")


def test_balanced_capacitance_fails_where_a_pair_lies_past_its_driver_loads():
    # eight copies of 1.2 fF are past the row's 8 fF
    outside = pair(8, 1.0)
    outside = pin_load.Pair(outside.loads, outside.delays, outside.slews, 8, receiver, outside.target * 1.5)
    with pytest.raises(RunError, match="outside"):
        pin_load.balanced([pair(1, 2.0), outside])


@pytest.mark.parametrize("charges, expected", [
    # 8 x 1.74 fC / 1.8 V = 7.733 fF lies just below the log middle of 5 and 12 fF (7.746 fF)
    ([1.74, -0.9], 5.0),
    ([-0.9, 1.74], 5.0),
    # 8 x 1.75 fC / 1.8 V = 7.778 fF lies just past it, and the larger charge counts in either order
    ([1.75, -1.0], 12.0),
    ([-1.0, -1.75], 12.0),
])
def test_heavy_load_is_the_nearest_grid_load_on_a_log_scale(charges, expected):
    assert pin_load.heavy_load([0.5, 5.0, 12.0, 40.0], charges, 1.8, 8) == expected


def test_heavy_load_of_a_garbled_charge_fails():
    for charges in ([float("nan"), 1.0], [0.0, 0.0], []):
        with pytest.raises(RunError, match="no whole-swing capacitance"):
            pin_load.heavy_load([0.5, 5.0], charges, 1.8, 8)


def test_deck_drives_every_copy_and_loads_the_timed_one():
    cell = config.get_cell("nand3_1")
    corner = config.load_corners()["tt_025C_1v80"]
    pattern = cell.patterns[0]
    heavy = next(situation for situation in pin_load.SITUATIONS if situation.heavy)
    text = pin_load.render(cell, heavy, corner, pattern, "Y", 21.11, 0.5, pin_load.times(60.0, 0.0), "r.raw",
                           header="* header")
    receivers = [line.split() for line in text.splitlines() if re.match(r"X\d", line)]
    loads = {line.split()[1]: line.split()[3] for line in text.splitlines() if re.match(r"C\d", line)}
    print(text)
    assert len(receivers) == heavy.fanout and all("pin" in fields for fields in receivers)
    assert loads == {"out": "21.11f"} | {f"side{index}": "0.5f" for index in range(2, heavy.fanout + 1)}
    assert re.search(r"^XD in .* pin sky130_fd_sc_hd__clkinv_8$", text, re.M) and "tran 1p" in text


def tables_for(cell, delay_ps):
    """Receiver tables of every timed pattern whose delay is delay_ps[(pattern, pin edge)] at any slew and load."""
    slews, loads = np.array([10.0, 1000.0]), np.array([0.5, 5.0])
    tables = {"slew_ps": slews, "load_ff": loads}
    for pattern, output in pin_load.timed_outputs(cell):
        for edge in ("rise", "fall"):
            tables[table_key(pattern.key, output, edge, "delay_ps")] = np.full((2, 2), delay_ps.get((pattern.key, edge), 0.0))
    return tables


# a driver row wide enough for eight copies of every pin of the pattern tests
WIDE_LOADS = [0.5, 1.0, 4.0, 10.0, 30.0]
WIDE_DELAYS = [10.0, 12.0, 25.0, 47.0, 140.0]
WIDE_SLEWS = [20.0, 25.0, 40.0, 75.0, 190.0]


def situation_rows():
    return {name: {edge: (WIDE_LOADS, WIDE_DELAYS, WIDE_SLEWS) for edge in ("rise", "fall")} for name in pin_load.DRIVERS}


def situation_times():
    return {name: pin_load.times(50.0, 0.0) for name in pin_load.DRIVERS}


def wide_pair(load):
    """The pair's delay on the wide row with a receiver of 7 ps at any slew."""
    return float(np.interp(load, WIDE_LOADS, WIDE_DELAYS)) + 7.0


@pytest.mark.parametrize("larger", ["A:B", "A:!B"])
def test_each_edge_takes_the_largest_over_the_pin_s_patterns_in_either_order(monkeypatch, tmp_path, larger):
    cell = config.get_cell("xnor2_1")
    (tmp_path / "run.raw").write_text("")
    monkeypatch.setattr(pin_load, "stored", lambda *arguments, **options: tmp_path / "run.raw")

    # Every situation's pair takes wide_pair(3.1 fanout) ps from the driver's rising input (a falling pin) on the
    # larger pattern and wide_pair(2.5 fanout) on the other, and from its falling input (a rising pin) the other
    # way round; every situation's own match is then the same, and so is the balanced capacitance.
    other = "A:!B" if larger == "A:B" else "A:B"
    sizes = {larger: {"rise": 3.1, "fall": 2.5}, other: {"rise": 2.5, "fall": 3.1}, "B:A": {"rise": 0.6, "fall": 0.6},
             "B:!A": {"rise": 0.6, "fall": 0.6}}
    fanouts = iter([])

    def pair_delays(path, cell, driver, pattern, *rest):
        fanout = next(fanouts)
        return {edge: wide_pair(size * fanout) for edge, size in sizes[pattern.key].items()}

    fanouts = iter([situation.fanout for _ in pin_load.timed_outputs(cell) for situation in pin_load.SITUATIONS])
    monkeypatch.setattr(pin_load, "pair_delays", pair_delays)
    tables = tables_for(cell, {(key, edge): 7.0 for key in sizes for edge in ("rise", "fall")})
    heavy = {(pattern.key, output): 5.0 for pattern, output in pin_load.timed_outputs(cell)}
    lines = []
    found = pin_load.measure_cell(cell, config.load_corners()["tt_025C_1v80"], tables, 0.5, heavy, situation_times(),
                                  situation_rows(), report=lines.append)

    # the receiver's table gives 7 ps at any slew, so each pair is the driver's delay and 7 ps
    print("\n".join(lines), found)
    assert found["A"]["fall"] == pytest.approx(3.1, abs=1e-9) and found["A"]["rise"] == pytest.approx(3.1, abs=1e-9)
    assert found["B"]["rise"] == pytest.approx(0.6, abs=1e-9)
    assert len(lines) == 2 * len(pin_load.timed_outputs(cell)) and "holds each pair within 0.00%" in lines[0]


def test_missing_pair_run_fails_naming_it(monkeypatch, tmp_path):
    cell = config.get_cell("nand2_1")
    monkeypatch.setattr(pin_load, "stored", lambda *arguments, **options: tmp_path / "gone.raw")
    heavy = {(pattern.key, output): 5.0 for pattern, output in pin_load.timed_outputs(cell)}
    with pytest.raises(RunError, match=r"no raw pin load run of nand2_1 A:B, Y behind nand2_1"):
        pin_load.measure_cell(cell, None, tables_for(cell, {}), 0.5, heavy, situation_times(), situation_rows())


def test_garbled_pair_run_fails(tmp_path):
    cell = config.get_cell("nand2_1")
    (tmp_path / "cut.raw").write_bytes(b"Title: cut short\nNo. Variables: 4\n")
    with pytest.raises(RunError):
        pin_load.pair_delays(tmp_path / "cut.raw", cell, cell, cell.patterns[0], "Y", 1.8, pin_load.times(50.0, 0.0))
