"""The exclusion rule"""

import pytest

from ucell_droop import char, config, simulate
from ucell_droop.errors import RunError, UsageError
from ucell_droop.store import table_key as key

from synthetic import inverter_transient, write_leakage, write_transient

GRID = {"slew_ps": [10.0, 100.0], "load_ff": [1.0, 20.0], "last_load_ff": 20.0, "met": True}
SUPPLIES = [1.7, 1.8]
CORNER = config.load_corners()["tt_025C_1v80"]


@pytest.fixture
def inverter():
    return config.load_cells()[1]["clkinv_8"]


@pytest.fixture
def corner():
    return config.load_corners()["tt_025C_1v80"]


def stored_runs(tmp_path, cell):
    """Synthetic raw files for every run of a small grid."""
    runs = char.plan(cell, GRID, CORNER, SUPPLIES)
    paths = []
    for index, run in enumerate(runs):
        path = tmp_path / f"run{index}.raw"
        write_transient(path, inverter_transient(run))
        paths.append(path)
    leakage = tmp_path / "leakage.raw"
    write_leakage(leakage, [1e-11, 3e-11])
    return runs, paths, leakage


def test_all_points_measured(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    manifest, arrays = char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, [None] * len(runs), leakage, {})
    assert arrays[key("A", "Y", "rise", "delay_ps")].shape == (2, 2, 2)
    assert arrays[key("A", "Y", "rise", "delay_ps")][1, 1, 1] == pytest.approx(60.0, abs=0.2)
    assert list(arrays["supply_v"]) == SUPPLIES

    # check the load's charge at each supply, drawn into VGND on the falling output
    for index, vdd in enumerate(SUPPLIES):
        assert arrays[key("A", "Y", "rise", "q_vgnd_fc")][index, 1, 1] == pytest.approx(20.0 * vdd, rel=0.01)
    assert manifest["recorded_failures"] == []

    # check leakage power per state, in nW
    assert list(arrays["leakage_nw"]) == pytest.approx([1e-11 * 1.8e9, 3e-11 * 1.8e9])


def test_failed_point_on_included_arc_fails(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    failures = [None] * len(runs)
    failures[2] = "Timestep too small"
    with pytest.raises(RunError, match=r"clkinv_8 A Y at 100 ps, 1 fF"):
        char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, failures, leakage, {})


def test_garbled_point_on_included_arc_fails(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    paths[1].write_bytes(paths[1].read_bytes()[:-100])
    with pytest.raises(RunError, match="truncated"):
        char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, [None] * len(runs), leakage, {})


def test_declared_exclusion_is_recorded(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    failures = [None] * len(runs)
    failures[3] = "Timestep too small"
    excluded = {("clkinv_8", "A-Y/rise"): {}, ("clkinv_8", "A-Y/fall"): {}}
    manifest, arrays = char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, failures, leakage, excluded)
    assert len(manifest["recorded_failures"]) == 1
    assert "Timestep too small" in manifest["recorded_failures"][0]

    # check that nothing is filled in for the failed point
    assert str(arrays[key("A", "Y", "rise", "delay_ps")][0, 1, 1]) == "nan"


def test_one_excluded_edge_does_not_cover_the_other(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    failures = [None] * len(runs)
    failures[0] = "Timestep too small"
    with pytest.raises(RunError):
        char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, failures, leakage, {("clkinv_8", "A-Y/rise"): {}})


def test_exclusion_needs_its_reason(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((config.ROOT / "cells.toml").read_text()
                    + '[[exclude]]\ncell = "mux2i_1"\narc = "S-Y/fall"\nerror = "unseen slew 7.1%"\n')
    with pytest.raises(UsageError, match="reason"):
        config.load_cells(path)


def test_missing_raw_result_fails(tmp_path, inverter, corner):
    runs, paths, leakage = stored_runs(tmp_path, inverter)
    paths[3].unlink()
    failures = [None if path.is_file() else "no raw result" for path in paths]
    with pytest.raises(RunError, match="no raw result"):
        char.assemble(inverter, corner, GRID, SUPPLIES, runs, paths, failures, leakage, {})


def test_run_windows_hold_the_expected_slew():
    run = simulate.Run("A", "Y", 100.0, 20.0, 300.0, 1.8)
    assert run.ramp_ps == pytest.approx(166.667, abs=1e-3)
    assert run.t2_ps - run.t1_ps - run.ramp_ps >= 8 * 300.0
    assert run.step_ps == pytest.approx(15.0)


def test_quiet_output_must_hold_its_level(tmp_path, corner):
    nand = config.load_cells()[1]["nand3_1"]
    run = char.quiet_run("A:!B&C", 10.0, 1.8, GRID["load_ff"], corner)
    path = tmp_path / "quiet.raw"

    # an output that stays high passes, one that follows the pin fails
    vectors = inverter_transient(run)
    steady = dict(vectors, **{"v(out_y)": vectors["v(out_y)"] * 0 + 1.8})
    write_transient(path, steady)
    edges = char.measure.measure_run(path, run, nand)
    assert set(edges) == {"rise", "fall"}
    write_transient(path, vectors)
    with pytest.raises(RunError, match="function gives"):
        char.measure.measure_run(path, run, nand)


def test_open_run_serves_the_arcs_of_both_outputs():
    # fa_1's A with B high and CIN low switches SUM and COUT; its open run is left out only when every
    # arc of both outputs is
    cell = config.get_cell("fa_1")
    pattern = cell.pattern("A:B&!CIN")
    run = simulate.Run(pattern.key, "", 5.0, 0.5, 30.0, 1.8)
    arcs = [("fa_1", f"A-{output}/{edge}") for output in ("SUM", "COUT") for edge in ("rise", "fall")]
    assert char.excluded_point(cell, pattern, run, set(arcs))
    for dropped in arcs:
        assert not char.excluded_point(cell, pattern, run, set(arcs) - {dropped})
    assert char.excluded_point(cell, pattern, run, {("fa_1", "*")})
