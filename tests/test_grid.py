"""Grid refinement rule"""

import numpy as np
import pytest

from ucell_droop import grid

LIMITS = {"arc_error_pct": 5, "arc_error_ps": 2}
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 9.0]


def table_of(function, middles):
    """Values on the grid and at every middle, one arc."""
    points = {(x, y) for x in SLEWS for y in LOADS}
    points |= {grid.middle(kind, i, j, SLEWS, LOADS) for kind, i, j in middles}
    return {(x, y): {"arc": (function(x, y), function(x, y))} for x, y in points}


def every_middle():
    middles = [("slew", i, j) for i in range(2) for j in range(3)]
    middles += [("load", i, j) for i in range(3) for j in range(2)]
    middles += [("centre", i, j) for i in range(2) for j in range(2)]
    return middles


def test_plane_needs_no_split():
    middles = every_middle()
    table = table_of(lambda x, y: 100 + 2 * x + 5 * y, middles)
    assert grid.interval_misses(table, SLEWS, LOADS, middles, LIMITS) == (set(), set())


def bump(height, where):
    """A function that is a plane except at one middle point, raised by height."""
    def function(x, y):
        return 100 + 2 * x + 5 * y + (height if (x, y) == where else 0.0)
    return function


def test_slew_interval_just_past_the_limit():
    middles = every_middle()
    where = grid.middle("slew", 1, 2, SLEWS, LOADS)
    base = 100 + 2 * where[0] + 5 * where[1]
    half_limit = 0.5 * max(0.05 * base, 2.0)

    # check a miss just inside half the limit, then just past it
    inside = bump(-0.95 * half_limit, where)
    assert grid.interval_misses(table_of(inside, middles), SLEWS, LOADS, middles, LIMITS) == (set(), set())
    past = bump(1.06 * half_limit, where)
    assert grid.interval_misses(table_of(past, middles), SLEWS, LOADS, middles, LIMITS) == ({1}, set())


def test_two_picosecond_floor():
    middles = every_middle()
    where = grid.middle("load", 0, 1, SLEWS, LOADS)

    # a small delay is judged by the 1 ps half floor, not by 2.5%
    def small(x, y):
        return 0.1 * x + 0.1 * y + (0.9 if (x, y) == where else 0.0)

    assert grid.interval_misses(table_of(small, middles), SLEWS, LOADS, middles, LIMITS) == (set(), set())

    def past(x, y):
        return 0.1 * x + 0.1 * y + (1.1 if (x, y) == where else 0.0)

    assert grid.interval_misses(table_of(past, middles), SLEWS, LOADS, middles, LIMITS) == (set(), {1})


def test_centre_miss_splits_both_axes():
    middles = every_middle()
    where = grid.middle("centre", 0, 1, SLEWS, LOADS)
    table = table_of(bump(30.0, where), middles)
    assert grid.interval_misses(table, SLEWS, LOADS, middles, LIMITS) == ({0}, {1})


def test_split_adds_middles_of_widest_first():
    assert grid.split([1.0, 2.0, 10.0, 11.0], {0, 1, 2}, 1) == [1.0, 2.0, 6.0, 10.0, 11.0]
    assert grid.split([1.0, 2.0, 10.0, 11.0], {0, 2}, 5) == [1.0, 1.5, 2.0, 10.0, 10.5, 11.0]


def test_geometric_start():
    values = grid.geometric(5.0, 1500.0)
    assert len(values) == 7 and values[0] == 5.0 and values[-1] == 1500.0
    assert np.allclose(np.diff(np.log(values)), np.log(300.0) / 6, rtol=1e-3)


def test_committed_grids_have_room():
    from ucell_droop import config
    for name, entry in config.load_grids().items():
        assert len(entry["slew_ps"]) <= grid.MOST_POINTS and len(entry["load_ff"]) <= grid.MOST_POINTS
        assert entry["slew_ps"][0] == pytest.approx(5.0) and entry["slew_ps"][-1] == pytest.approx(1500.0)
        assert entry["load_ff"][0] == pytest.approx(0.5) and entry["load_ff"][-1] == pytest.approx(entry["last_load_ff"])


def test_settle_floor_covers_an_output_that_switches_late():
    from ucell_droop import simulate
    # a cell with one output: eight least slews; one whose open output switches 575 ps late: that on top
    assert grid.settle_floor({"least_slew_ps": 67.0}) == pytest.approx(67.0)
    assert grid.settle_floor({}) == 0.0
    late = grid.settle_floor({"least_slew_ps": 67.0, "least_delay_ps": 575.0})
    run = simulate.Run("A:!B&CIN", "COUT", 5.0, 0.5, 10.0, 1.8, late)
    assert run.settle_ps - run.ramp_ps >= 575.0 + 8 * 67.0
    assert simulate.Run("A:!B&CIN", "COUT", 5.0, 0.5, 10.0, 1.8, 67.0).settle_ps - run.ramp_ps < 575.0 + 8 * 67.0
