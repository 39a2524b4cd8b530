"""The probe's points and its judgement of a peak rule"""

import numpy as np
import pytest

from ucell_droop import config, measure, probe, simulate
from ucell_droop.model import Event


def test_middles_and_points_cover_every_interval_once():
    assert probe.middles([1.0, 3.0, 7.0]) == [2.0, 5.0]
    found = probe.points([1.0, 3.0], [10.0, 20.0, 40.0])
    assert len(found) == len(set(found)) == 1 * 3 + 2 * 2 + 1 * 2
    assert (2.0, 10.0) in found and (1.0, 15.0) in found and (2.0, 30.0) in found
    assert (1.0, 10.0) not in found


def test_plan_runs_the_whole_grid_at_the_corner_and_the_sub_grid_at_the_sweep_ends():
    cell = config.load_cells()[1]["clkinv_8"]
    corner = config.load_corners()["tt_025C_1v80"]
    grid = {"slew_ps": [5.0, 10.0, 20.0], "load_ff": [1.0, 2.0, 4.0, 8.0]}
    runs = probe.plan(cell, corner, grid, [1.5, 1.6, 1.7, 1.8, 1.9])
    by_supply = {vdd: [run for run in runs if run.vdd == vdd] for vdd in (1.5, 1.8, 1.9)}
    print({vdd: len(found) for vdd, found in by_supply.items()})
    assert len(by_supply[1.8]) == 2 * 4 + 3 * 3 + 2 * 3
    # the sub-grid keeps loads 1, 4 and 8 fF
    assert len(by_supply[1.5]) == len(by_supply[1.9]) == 2 * 3 + 3 * 2 + 2 * 2
    assert {run.load_ff for run in by_supply[1.5]} == {1.0, 4.0, 8.0, 2.5, 6.0}
    assert len(runs) == sum(len(found) for found in by_supply.values())


class FixedModel:
    """A model that gives one event whatever it is asked, at a nominal supply of 1.8 V."""

    nominal = 1.8

    def __init__(self, event):
        self.event = event

    def predict(self, *arguments):
        return self.event


def square(peak_ua, bins=measure.SAMPLES):
    """A measured edge whose VPWR draws a 10-bin square pulse and whose VGND draws nothing."""
    span = (-10e-12, 246e-12)
    current = np.zeros(bins)
    current[200:210] = peak_ua * 1e-6
    return measure.Edge(20e-12, 30e-12, 0.0, 0.0, 0.0, current, np.zeros(bins), span)


@pytest.mark.parametrize("order", [(1.8, 1.5), (1.5, 1.8)])
def test_judge_splits_the_sides_and_counts_edges_past_the_limit(order):
    edges = measure.bin_edges(-10.0, 246.0)
    model_current = np.zeros(measure.SAMPLES)
    model_current[200:210] = 100.0
    event = Event(20.0, 30.0, 0.0, 0.0, edges, model_current, edges, np.zeros(measure.SAMPLES))
    runs = {vdd: simulate.Run("A", "Y", 50.0, 5.0, 10.0, vdd) for vdd in order}
    # ngspice draws 105 uA at 1.8 V (4.8% off) and 125 uA at 1.5 V (20% off)
    measured = {runs[vdd]: {"rise": square(105.0 if vdd == 1.8 else 125.0)} for vdd in order}
    result = probe.judge(None, FixedModel(event), measured)
    assert result["nominal"]["past_limit"] == 0 and result["off"]["past_limit"] == 1
    assert result["nominal"]["worst"]["peak_draw_error_pct"][0] == pytest.approx(100.0 * 5.0 / 105.0)
    assert result["off"]["worst"]["peak_draw_error_pct"][0] == pytest.approx(20.0)
    assert "1.5 V" in result["off"]["worst"]["peak_draw_error_pct"][1]


def test_unknown_rule_is_refused_before_anything_runs():
    from types import SimpleNamespace

    data, cells = config.load_cells()
    corner = config.load_corners()["tt_025C_1v80"]
    arguments = SimpleNamespace(rules=["ramp", "nokit"], cells=["clkinv_8"])
    with pytest.raises(probe.UsageError, match="no peak rule 'nokit'; the rules are ramp, plain"):
        probe.main(arguments, data, cells, corner)
