"""Points that cells.toml lists for the unseen benches, and the arcs they leave out"""

import copy

import pytest

from ucell_droop import config, rings, unseen
from ucell_droop.errors import UsageError

SUPPLIES = [1.5, 1.6, 1.7, 1.8, 1.9]
GRID = {"slew_ps": [5.0, 50.0, 500.0, 1500.0], "load_ff": [0.5, 5.0, 50.0]}
POINT = {"cell": "mux2i_1", "pattern": "A0:!A1&!S", "output": "Y", "edge": "fall", "slew_ps": 1139.73,
         "load_ff": 21.76, "vdd": 1.519, "found": "a test"}
QUIET = {"cell": "mux2i_1", "pattern": "S:A0&A1", "output": "", "edge": "rise", "slew_ps": 42.98, "load_ff": 0.5,
         "vdd": 1.877, "found": "a test"}


@pytest.fixture(scope="module")
def project():
    return config.load_cells()


def found(project, *entries):
    data, cells = project
    data = copy.deepcopy(data)
    data["unseen_point"] = list(entries)
    return config.load_found_points(data, cells)


# listed points in cells.toml


def test_committed_points_load(project):
    data, cells = project
    listed = config.load_found_points(data, cells)
    assert sorted(listed) == ["mux2i_1", "xnor2_1"]
    assert len(listed["mux2i_1"]) == 4 and len(listed["xnor2_1"]) == 2


def test_a_timed_and_a_quiet_point_load(project):
    assert found(project, POINT, QUIET) == {"mux2i_1": [POINT, QUIET]}


BAD = {
    "unknown key": (dict(POINT, slew=1.0), "unknown key slew"),
    "no vdd": ({key: value for key, value in POINT.items() if key != "vdd"}, "has no 'vdd'"),
    "cell": (dict(POINT, cell="nand9_1"), "names cell nand9_1"),
    "pattern": (dict(POINT, pattern="A0:A1"), "has no input pattern A0:A1"),
    "output of a quiet transition": (dict(QUIET, output="Y"), "does not switch output 'Y'"),
    "quiet output of a pattern": (dict(POINT, output=""), "does not switch output ''"),
    "edge": (dict(POINT, edge="up"), "'edge' must be rise or fall"),
    "nan slew": (dict(POINT, slew_ps=float("nan")), "'slew_ps' must be a finite positive number"),
    "text load": (dict(POINT, load_ff="21.76"), "'load_ff' is not a"),
    "vdd just below the sweep": (dict(POINT, vdd=1.4999), "vdd 1.4999 lies outside"),
    "vdd just above the sweep": (dict(POINT, vdd=1.9001), "vdd 1.9001 lies outside"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_point_is_an_input_error_naming_it(project, case):
    entry, named = BAD[case]
    with pytest.raises(UsageError, match=named.replace("(", r"\(").replace(")", r"\)")):
        found(project, entry)


def test_points_not_a_list_of_tables(project):
    data, cells = project
    with pytest.raises(UsageError, match="'unseen_point' must be a list"):
        config.load_found_points(dict(data, unseen_point=3), cells)


def test_points_at_the_ends_of_the_sweep_load(project):
    for vdd in (1.5, 1.9):
        assert found(project, dict(POINT, vdd=vdd))["mux2i_1"][0]["vdd"] == vdd


# the bench's pairs


@pytest.mark.parametrize("vdd, high, low", [(1.6, 1.6, 1.5), (1.5999, 1.6999, 1.5999), (1.519, 1.619, 1.519),
                                            (1.9, 1.9, 1.8)])
def test_a_listed_point_is_paired_inside_the_sweep(project, vdd, high, low):
    _, cells = project
    corner = config.load_corners()["tt_025C_1v80"]
    points = unseen.plan(cells["mux2i_1"], corner, GRID, SUPPLIES, 5, [dict(POINT, vdd=vdd)])
    listed = [point for point in points if point.kind == "found"]
    assert len(listed) == 1
    assert (listed[0].high.vdd, listed[0].low.vdd, listed[0].nominal.vdd) == pytest.approx((high, low, 1.8))
    assert (listed[0].high.slew_ps, listed[0].high.load_ff) == (POINT["slew_ps"], POINT["load_ff"])
    assert listed[0].high.timed == "Y" and listed[0].high.pattern == POINT["pattern"]


def test_two_entries_of_one_pair_run_once(project):
    _, cells = project
    corner = config.load_corners()["tt_025C_1v80"]
    points = unseen.plan(cells["mux2i_1"], corner, GRID, SUPPLIES, 5, [dict(POINT, vdd=1.619), dict(POINT, vdd=1.519)])
    assert len([point for point in points if point.kind == "found"]) == 1


def test_a_quiet_point_runs_open(project):
    _, cells = project
    corner = config.load_corners()["tt_025C_1v80"]
    points = unseen.plan(cells["mux2i_1"], corner, GRID, SUPPLIES, 5, [QUIET])
    (listed,) = [point for point in points if point.kind == "found"]
    assert listed.high.timed == "" and (listed.high.vdd, listed.low.vdd) == pytest.approx((1.877, 1.777))


@pytest.mark.parametrize("key, value", [("slew_ps", 1500.01), ("slew_ps", 4.99), ("load_ff", 50.01), ("load_ff", 0.49)])
def test_a_listed_point_off_the_grid_is_refused(project, key, value):
    _, cells = project
    corner = config.load_corners()["tt_025C_1v80"]
    with pytest.raises(UsageError, match=f"{key} {value:g} lies off the grid"):
        unseen.plan(cells["mux2i_1"], corner, GRID, SUPPLIES, 5, [dict(POINT, **{key: value})])


# left-out arcs


def family(run):
    pin = run.pattern.split(":")[0]
    return f"{pin}-{run.timed}" if run.timed else f"{pin}/quiet"


@pytest.mark.parametrize("excluded, gone", [({"A0-Y/rise", "A0-Y/fall"}, {"A0-Y"}), ({"S/quiet"}, {"S/quiet"}),
                                            ({"S-Y/rise", "S-Y/fall"}, {"S-Y"}), ({"A0-Y/rise"}, set()),
                                            (set(), set())])
def test_left_out_arcs_leave_the_bench(project, excluded, gone):
    _, cells = project
    cell = cells["mux2i_1"]
    corner = config.load_corners()["tt_025C_1v80"]
    points = unseen.plan(cell, corner, GRID, SUPPLIES, 5, [POINT, QUIET])
    every = {family(point.high) for point in points}
    assert every == {"A0-Y", "A1-Y", "S-Y", "A0/quiet", "A1/quiet", "S/quiet"}
    left = {family(point.high) for point in points if unseen.kept(cell, point.high, excluded)}
    assert left == every - gone


def test_one_left_out_edge_keeps_the_other(project):
    _, cells = project
    corner = config.load_corners()["tt_025C_1v80"]
    (point,) = [point for point in unseen.plan(cells["mux2i_1"], corner, GRID, SUPPLIES, 5, [POINT]) if point.kind == "found"]
    # A0 falling with S low makes Y rise, so A0-Y/rise leaves only the rising input edge
    assert unseen.kept(cells["mux2i_1"], point.high, {"A0-Y/rise"}) == {"rise"}
    assert unseen.kept(cells["mux2i_1"], point.high, {"A0-Y/fall"}) == {"fall"}
    assert unseen.kept(cells["mux2i_1"], point.high, {"A0-Y/rise", "A0-Y/fall"}) == set()
    assert unseen.kept(cells["mux2i_1"], point.high, {"A1-Y/rise", "S/quiet"}) == {"rise", "fall"}


def test_ring_arcs_left_out_stop_sign_off(project):
    _, cells = project
    assert rings.left_out_ring_arcs(cells["mux2i_1"], {"excluded_arcs": ["A0-Y/rise"]}) == ["A0-Y/rise"]
    assert rings.left_out_ring_arcs(cells["mux2i_1"], {"excluded_arcs": ["A0-Y/fall", "S/quiet"]}) == ["A0-Y/fall"]
    assert rings.left_out_ring_arcs(cells["mux2i_1"], {"excluded_arcs": ["A1-Y/rise", "S-Y/fall"]}) == []
    assert rings.left_out_ring_arcs(cells["nand3_1"], {"excluded_arcs": []}) == []
