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
    first = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.8)
    second = unseen.simulate.Run("A", "Y", 60.0, 6.0, 10.0, 1.8)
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
    run = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.8)
    with pytest.raises(unseen.RunError, match="no cell_fall"):
        unseen.compare(cell, corner, [run], [{"rise": edge(20, 20)}], {"timing": []}, {}, LIMITS, {})


def test_quiet_transition_compares_charge_only():
    cell = config.load_cells()[1]["nand3_1"]
    corner = config.load_corners()["tt_025C_1v80"]
    arrays = {"slew_ps": np.array([10.0, 100.0]), "load_ff": np.array([1.0, 10.0])}
    arrays[key("A:!B&C", "", "rise", "q_vpwr_fc")] = np.array([[1.0], [3.0]])
    arrays[key("A:!B&C", "", "rise", "q_vgnd_fc")] = np.array([[2.0], [2.0]])
    run = unseen.simulate.Run("A:!B&C", "", 55.0, 1.0, 30.0, 1.8)
    worst = unseen.compare(cell, corner, [run], [{"rise": edge(float("nan"), float("nan"), 2.5, 2.0)}],
                           {"timing": []}, arrays, LIMITS, {})

    # the store gives 2.0 fC at the middle slew, so VPWR misses by 0.5 fC
    assert worst["vpwr_charge_error_fc"][0] == pytest.approx(0.5)
    assert worst["delay_slew_ratio"][0] == 0.0


def test_quiet_slews_are_off_the_grid():
    slews = unseen.draw_slews(SLEWS, 3)
    assert SLEWS[-2] < slews[0] < SLEWS[-1]
    assert all(value not in SLEWS for value in slews)


# three axes and the model


SUPPLIES = [1.5, 1.6, 1.7, 1.8, 1.9]


def test_three_axis_points_and_their_partners_are_off_the_grid():
    upper = unseen.upper_supplies(SUPPLIES)
    assert upper == [1.6, 1.7, 1.8, 1.9]
    points = unseen.draw_points((SLEWS, LOADS, upper), 9)
    assert SLEWS[-2] < points[0][0] < SLEWS[-1] and LOADS[-2] < points[0][1] < LOADS[-1]
    assert 1.8 < points[0][2] < 1.9
    for _, _, vdd in points:
        for value in (vdd, vdd - unseen.PAIR_V):
            position = np.searchsorted(SUPPLIES, value)
            assert 0 < position < len(SUPPLIES)
            assert min(value - SUPPLIES[position - 1], SUPPLIES[position] - value) >= 0.0099


def test_plan_pairs_each_point_and_projects_it():
    cell = config.load_cells()[1]["clkinv_8"]
    corner = config.load_corners()["tt_025C_1v80"]
    grid = {"slew_ps": SLEWS, "load_ff": LOADS}
    points = unseen.plan(cell, corner, grid, SUPPLIES, 5)
    assert len(points) == unseen.POINTS + unseen.FIXED
    assert [point.kind for point in points] == ["drawn"] * unseen.POINTS + ["fixed"] * unseen.FIXED
    for point in points:
        assert point.high.vdd - point.low.vdd == pytest.approx(0.1)
        assert point.nominal.vdd == 1.8
        assert (point.high.slew_ps, point.high.load_ff) == (point.nominal.slew_ps, point.nominal.load_ff)


def test_fixed_points_sit_in_the_weakest_sub_grid_cell():
    # every slew and the loads 0.5, 8 and 128 fF: the cell of the last slew interval and the first load
    # interval, each point in the middle of one of the whole grid's intervals there
    grid = {"slew_ps": SLEWS, "load_ff": LOADS}
    points = unseen.fixed_points(grid, SUPPLIES)
    assert [slew for slew, _, _ in points] == pytest.approx([200.0] * unseen.FIXED)
    assert [load for _, load, _ in points] == pytest.approx([1.25, 5.0, 1.25])
    for _, _, vdd in points:
        assert 1.5 < vdd - unseen.PAIR_V < 1.6


class FixedModel:
    """A model that gives one event whatever it is asked."""

    def __init__(self, event):
        self.event = event

    def predict(self, pattern, output, edge, slew_ps, load_ff, vdd):
        return self.event


def binned_edge(delay, slew, vpwr_peak, vgnd_peak):
    """A measured edge whose waveforms are square pulses on the measurement's bins."""
    span = (-10e-12, 246e-12)
    edges = measure.bin_edges(*span)
    current = np.zeros(measure.SAMPLES)
    current[200:210] = 1.0
    charge_vpwr = float(np.sum(current * vpwr_peak * 1e-6 * np.diff(edges)))
    charge_vgnd = float(np.sum(current * vgnd_peak * 1e-6 * np.diff(edges)))
    return measure.Edge(delay * 1e-12, slew * 1e-12, charge_vpwr, charge_vgnd, 0.0, current * vpwr_peak * 1e-6,
                        current * vgnd_peak * 1e-6, span)


def test_compare_model_takes_the_worst_in_either_order():
    cell = config.load_cells()[1]["clkinv_8"]
    from ucell_droop.model import Event
    edges = measure.bin_edges(-10.0, 246.0)
    current = np.zeros(measure.SAMPLES)
    current[200:210] = 1.0
    event = Event(20.0, 30.0, float(np.sum(current * 100 * np.diff(edges))) / 1000, 0.0, edges, current * 100.0,
                  edges, current * 0.0 + 1e-3)
    fixed = FixedModel(event)
    high = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.8)
    low = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.7)

    # the bad pair misses delay by 4 ps and the peak by 20%, the good pair by 1 ps and 5%
    bad = ((high, {"rise": binned_edge(24.0, 30.0, 120.0, 1e-3)}), (low, {"rise": binned_edge(28.0, 30.0, 100.0, 1e-3)}))
    good = ((high, {"rise": binned_edge(21.0, 30.0, 105.0, 1e-3)}), (low, {"rise": binned_edge(22.0, 30.0, 100.0, 1e-3)}))
    for pairs in ((bad, good), (good, bad)):
        worst = unseen.compare_model(cell, fixed, list(pairs), LIMITS)
        assert worst["model_delay_slew_ratio"][0] == pytest.approx(8.0 / 2.0)
        assert worst["peak_draw_error_pct"][0] == pytest.approx(100.0 * 20.0 / 120.0, rel=1e-6)

        # the model's slope is zero, ngspice's -40 and -10 ps/V
        assert worst["supply_slope_error_pct"][0] == pytest.approx(100.0)
        assert "1.7 V" in worst["supply_slope_error_pct"][1]


def test_compare_model_judges_a_small_supply_against_the_edges_larger_peak():
    cell = config.load_cells()[1]["clkinv_8"]
    from ucell_droop.model import Event
    edges = measure.bin_edges(-10.0, 246.0)
    current = np.zeros(measure.SAMPLES)
    current[200:210] = 1.0
    charge = float(np.sum(current * np.diff(edges))) / 1000
    event = Event(20.0, 30.0, 100 * charge, 2 * charge, edges, current * 100.0, edges, current * 2.0)
    run = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.8)
    low = unseen.simulate.Run("A", "Y", 50.0, 5.0, 10.0, 1.7)
    measured = {"rise": binned_edge(20.0, 30.0, 100.0, 1.0)}
    worst = unseen.compare_model(cell, FixedModel(event), [((run, measured), (low, {"rise": binned_edge(21.0, 30.0, 100.0, 1.0)}))], LIMITS)

    # VGND's draw is 2 against 1 uA: 100% of its own, 1% of the edge's largest draw
    assert worst["peak_draw_error_pct"][0] == pytest.approx(1.0, rel=1e-6)
    assert worst["peak_own_error_pct"][0] == pytest.approx(100.0, rel=1e-6)


def test_compare_model_refuses_a_figure_that_is_not_finite():
    with pytest.raises(unseen.RunError, match="not finite|nan"):
        unseen.Worst(("x",)).keep("x", float("nan"), "somewhere")
