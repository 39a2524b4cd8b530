"""Unseen points"""

import numpy as np
import pytest

from ucell_droop import config, measure, unseen
from ucell_droop.store import table_key as key

LIMITS = {"arc_error_pct": 5, "arc_error_ps": 2}
SLEWS = [5.0, 20.0, 80.0, 320.0]
LOADS = [0.5, 2.0, 8.0, 32.0, 128.0]


def test_points_are_off_every_grid_line():
    points = unseen.draw(SLEWS, LOADS, 7)
    assert len(points) == unseen.POINTS
    for slew, load in points:
        for value, axis in ((slew, SLEWS), (load, LOADS)):
            position = np.searchsorted(axis, value)
            assert 0 < position < len(axis)
            width = axis[position] - axis[position - 1]
            assert min(value - axis[position - 1], axis[position] - value) >= 0.099 * width


def test_first_point_in_both_last_intervals():
    for seed in (1, 2, 3):
        slew, load = unseen.draw(SLEWS, LOADS, seed)[0]
        assert SLEWS[-2] < slew < SLEWS[-1]
        assert LOADS[-2] < load < LOADS[-1]


def test_draw_is_stratified_and_fixed():
    points = unseen.draw(SLEWS, LOADS, 11)
    assert points == unseen.draw(SLEWS, LOADS, 11)
    assert points != unseen.draw(SLEWS, LOADS, 12)
    samples = unseen.latin_hypercube(10, 2, 5)
    for axis in range(2):
        assert sorted(np.floor(samples[:, axis] * 10).astype(int)) == list(range(10))


def test_ratio_just_past_the_limit():
    # a large delay is judged by 5%, a small one by 2 ps
    assert unseen.ratio(104.9, 100.0, LIMITS) < 1.0
    assert unseen.ratio(105.1, 100.0, LIMITS) > 1.0
    assert unseen.ratio(11.9, 10.0, LIMITS) < 1.0
    assert unseen.ratio(12.1, 10.0, LIMITS) > 1.0
    assert unseen.ratio(94.9, 100.0, LIMITS) > 1.0


def table(values):
    return {"timing": [{"output": "Y", "related_pin": "A", "when": "",
                        "tables": {name: ([0.01, 0.1], [0.001, 0.01], np.array(values[name]) / 1000.0)
                                   for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}]}


def edge(delay, slew, q_vpwr=5.0, q_vgnd=5.0):
    return measure.Edge(delay * 1e-12, slew * 1e-12, q_vpwr * 1e-15, q_vgnd * 1e-15, 0.0, None, None, (0, 0))


def test_compare_takes_the_worst_in_either_order():
    cell = config.load_cells()[1]["clkinv_8"]
    corner = config.load_corners()["tt_025C_1v80"]
    flat = [[20.0, 20.0], [20.0, 20.0]]
    tables = table({"cell_rise": flat, "cell_fall": flat, "rise_transition": flat, "fall_transition": flat})
    arrays = {"slew_ps": np.array([10.0, 100.0]), "load_ff": np.array([1.0, 10.0])}
    for edge_name in ("rise", "fall"):
        arrays[key("A", "Y", edge_name, "q_vpwr_fc")] = np.full((2, 2), 5.0)
        arrays[key("A", "Y", edge_name, "q_vgnd_fc")] = np.full((2, 2), 5.0)
    first = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0)
    second = unseen.simulate.Run("A", "Y", 60.0, 6.0, 10.0)
    bad = {"rise": edge(25.0, 20.0, 6.5), "fall": edge(20.0, 20.0)}
    good = {"rise": edge(21.0, 20.0, 5.5), "fall": edge(20.0, 20.0, q_vgnd=4.0)}
    for order in ((first, bad, second, good), (first, good, second, bad)):
        runs, measured = [order[0], order[2]], [order[1], order[3]]
        worst = unseen.compare(cell, corner, runs, measured, tables, arrays, LIMITS, {})
        assert worst["delay_slew_ratio"][0] == pytest.approx(5.0 / 2.0)
        assert "cell_fall" in worst["delay_slew_ratio"][1]
        assert worst["vpwr_charge_error_fc"][0] == pytest.approx(1.5)
        assert worst["vgnd_charge_error_fc"][0] == pytest.approx(1.0)


def test_compare_missing_table_fails():
    cell = config.load_cells()[1]["clkinv_8"]
    corner = config.load_corners()["tt_025C_1v80"]
    run = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0)
    with pytest.raises(unseen.RunError, match="no cell_fall"):
        unseen.compare(cell, corner, [run], [{"rise": edge(20, 20)}], {"timing": []}, {}, LIMITS, {})


def test_quiet_transition_compares_charge_only():
    cell = config.load_cells()[1]["nand3_1"]
    corner = config.load_corners()["tt_025C_1v80"]
    arrays = {"slew_ps": np.array([10.0, 100.0]), "load_ff": np.array([1.0, 10.0])}
    arrays[key("A:!B&C", "", "rise", "q_vpwr_fc")] = np.array([[1.0], [3.0]])
    arrays[key("A:!B&C", "", "rise", "q_vgnd_fc")] = np.array([[2.0], [2.0]])
    run = unseen.simulate.Run("A:!B&C", "", 55.0, 1.0, 30.0)
    worst = unseen.compare(cell, corner, [run], [{"rise": edge(float("nan"), float("nan"), 2.5, 2.0)}],
                           {"timing": []}, arrays, LIMITS, {})

    # the store gives 2.0 fC at the middle slew, so VPWR misses by 0.5 fC
    assert worst["vpwr_charge_error_fc"][0] == pytest.approx(0.5)
    assert worst["delay_slew_ratio"][0] == 0.0


def test_quiet_slews_are_off_the_grid():
    slews = unseen.draw_slews(SLEWS, 3)
    assert SLEWS[-2] < slews[0] < SLEWS[-1]
    assert all(value not in SLEWS for value in slews)
