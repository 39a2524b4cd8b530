"""Ring options and ring results"""

import json
import os
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ucell_droop import config, kit, model, ngspice, rail, ring, rings, store
from ucell_droop.errors import RunError, UsageError

from project import copy_project, run_cli

CORNER = config.load_corners()["tt_025C_1v80"]
DATA, CELLS = config.load_cells()
SUPPLIES = (1.5, 1.6, 1.7, 1.8, 1.9)
SLEWS = (5.0, 12.9, 33.0, 85.0, 220.0, 580.0, 1500.0)
LOADS = (0.5, 2.0, 6.0, 15.0, 35.0, 80.0, 180.0)


# the estimate along supply


def stand_in_table(quantity, edge, vdd):
    """A smooth stand-in for clkinv_8's delay or output slew in ps, bent along slew and load so that the
    sub-grid reads it a little off the whole grid."""
    slew, load = np.meshgrid(SLEWS, LOADS, indexing="ij")
    if quantity == "delay_ps":
        value = 6.0 + 0.18 * slew + 1.9 * load + 0.9 * np.sqrt(slew * load)
    else:
        value = 4.0 + 0.06 * slew + 3.2 * load + 0.4 * np.sqrt(slew * load)
    return value * (1.8 / vdd) ** 1.3 * (1.1 if edge == "rise" else 1.0)


def stand_in_store(whole=False):
    """clkinv_8's ring tables at five supplies: the whole grid at 1.80 V and the sub-grid at the others,
    NaN off it as measure leaves them, or the whole grid everywhere."""
    slew_index, load_index = model.sub_slews(len(SLEWS)), model.sub_loads(len(LOADS))
    arrays = {"supply_v": np.array(SUPPLIES), "slew_ps": np.array(SLEWS), "load_ff": np.array(LOADS),
              "leakage_nw": np.ones(2)}
    for edge in config.EDGES:
        for quantity in ("delay_ps", "slew_ps"):
            values = np.full((len(SUPPLIES), len(SLEWS), len(LOADS)), np.nan)
            for index, vdd in enumerate(SUPPLIES):
                full = stand_in_table(quantity, edge, vdd)
                if whole or vdd == CORNER.vdd:
                    values[index] = full
                else:
                    held = np.ix_(slew_index, load_index)
                    values[index][held] = full[held]
            arrays[store.table_key("A", "Y", edge, quantity)] = values
    manifest = {"pin_capacitance_ff": {"A": {"rise": 17.3, "fall": 16.1}},
                "sub_grid": {"whole_grid_v": list(SUPPLIES) if whole else [CORNER.vdd], "slew_index": slew_index,
                             "load_index": load_index}}
    return manifest, arrays


@pytest.mark.parametrize("vdd", [1.5, 1.55, 1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9])
def test_estimate_at_a_supply_reads_only_the_points_it_holds(vdd):
    cell = CELLS["clkinv_8"]
    corner = replace(CORNER, vdd=vdd)
    period, slew = ring.estimate(cell, corner, *stand_in_store(), stages=11)
    whole_period, whole_slew = ring.estimate(cell, corner, *stand_in_store(whole=True), stages=11)
    print(f"{vdd:g} V: period {period:.1f} ps and slew {slew:.2f} ps on the sub-grid, "
          f"{whole_period:.1f} and {whole_slew:.2f} ps on the whole grid")
    assert np.isfinite(period) and np.isfinite(slew)

    # the stand-in bends enough to move the sub-grid's reading by a few per cent, inside the 5% delay limit
    assert period == pytest.approx(whole_period, rel=0.05)
    assert slew == pytest.approx(whole_slew, rel=0.05)


def test_estimate_between_supplies_lies_between_theirs():
    cell = CELLS["clkinv_8"]
    manifest, arrays = stand_in_store()
    periods = {vdd: ring.estimate(cell, replace(CORNER, vdd=vdd), manifest, arrays)[0] for vdd in (1.7, 1.75, 1.8)}
    print(", ".join(f"{vdd:g} V {period:.1f} ps" for vdd, period in periods.items()))
    assert periods[1.8] < periods[1.75] < periods[1.7]


def test_estimate_names_a_point_that_the_store_lacks():
    manifest, arrays = stand_in_store()
    arrays[store.table_key("A", "Y", "rise", "delay_ps")][SUPPLIES.index(1.7)] = np.nan
    with pytest.raises(RunError, match=r"no delay_ps of A, Y, input rise near .* at 1\.7 V: run 'ucell-droop models'"):
        ring.estimate(CELLS["clkinv_8"], replace(CORNER, vdd=1.7), manifest, arrays)


def copy_ring_inputs(folder, cell_name):
    """One cell's characterisation, model and netlist from the project's own build, in a copy of the project."""
    cell = CELLS[cell_name]
    for path in (store.char_folder(CORNER.name) / f"{cell_name}.json", store.char_folder(CORNER.name) / f"{cell_name}.npz",
                 model.model_path(cell_name, CORNER.name), kit.netlist_path(cell)):
        target = folder / "build" / path.relative_to(config.BUILD)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)


def test_ring_off_the_corner_supply_runs_end_to_end(tmp_path):
    folder = copy_project(tmp_path / "project")
    copy_ring_inputs(folder, "clkinv_8")
    done = run_cli(folder, "rings", "clkinv_8", "--vdd", "1.7", "--stages", "3", "--rail", "strapped")
    print(done.stdout[-2000:], done.stderr[-2000:])
    assert done.returncode == 0 and "Traceback" not in done.stderr
    found = json.loads((folder / "build" / "ring" / "clkinv_8_3_strapped_1.7V.json").read_text())
    assert 100.0 < found["period_spice_rail_ps"] < 1000.0
    assert not (folder / "build" / "ring" / "clkinv_8.json").exists()


# a case given as a file


def test_case_file_is_never_filed_under_a_committed_case(tmp_path):
    committed = {path.stem for path in rail.CASES.glob("*.toml")}
    mine, yours = tmp_path / "mine" / "far.toml", tmp_path / "yours" / "far.toml"
    names = {rail.case_name(mine), rail.case_name(yours), rail.case_name(str(mine))}
    print(f"committed cases {sorted(committed)}, case files filed as {sorted(names)}")
    assert len(names) == 2 and not names & committed
    assert all(name.startswith("far.") for name in names)
    assert rail.case_name("far") == "far" and rail.case_name("strapped") == "strapped"

    # a folder part alone makes a name a file
    assert rail.case_path("mine/far") == Path("mine/far") and rail.case_path("./far") == Path("far")
    assert rail.case_name("./far") != "far"
    assert rail.case_path("far") == rail.CASES / "far.toml"


def test_only_the_bench_setup_is_the_bench(tmp_path):
    chosen = [CELLS["nand3_1"]]
    for setup in (rings.Setup(), rings.Setup(case="far"), rings.Setup(11, "far", CORNER.vdd)):
        assert setup.is_bench(CORNER, chosen)
    for setup in (rings.Setup(case=str(tmp_path / "far.toml")), rings.Setup(case="mine/far.toml"),
                  rings.Setup(case="strapped"), rings.Setup(9), rings.Setup(vdd=1.7)):
        assert not setup.is_bench(CORNER, chosen)


class StandInBench:
    """rings.run stood in for: each call is recorded, and a cell named in `failing` raises its error."""

    def __init__(self, monkeypatch, build, period=1665.5):
        self.calls, self.failing, self.period = [], {}, period
        monkeypatch.setattr(rings, "BUILD", build)
        monkeypatch.setattr(rings, "run", self.run)
        monkeypatch.setattr(rings.kit, "netlist_ports", lambda *arguments: [])
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def run(self, cell, corner, folder, header=None, netlist=None, log=print, setup=None):
        self.calls.append((cell.name, setup))
        if cell.name in self.failing:
            raise self.failing[cell.name]
        sdf = folder / f"{cell.name}.sdf"
        sdf.write_text(f"(DELAYFILE {self.period})\n")
        periods = {name: self.period for name in ("period_sta_ps", "period_kit_ps", "period_flat_ps", "period_droop_ps",
                                                  "period_spice_ideal_ps", "period_spice_rail_ps")}
        return rings.figures(periods, self.period), {setup.name: 2.0, "loop": 1.0}, sdf


def plant_bench(build, names):
    """Fake bench results, SDF and report of the named cells, as {path: contents}."""
    planted = {rings.report_path(build): "the report of an earlier run\n"}
    for name in names:
        planted[rings.result_path(name, build)] = f'{{"planted": "{name}"}}\n'
        planted[rings.sdf_path(name, build)] = f"(DELAYFILE planted {name})\n"
        planted[ring.ring_path(name, "far", build)] = f'{{"planted spice": "{name}"}}\n'
    for path, text in planted.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return planted


def changed(planted):
    return sorted(str(path) for path, text in planted.items() if not path.is_file() or path.read_text() != text)


def test_case_file_named_like_a_committed_case_runs_the_file(monkeypatch, tmp_path):
    bench = StandInBench(monkeypatch, tmp_path)
    planted = plant_bench(tmp_path, ["nand3_1"])
    case = tmp_path / "mine" / "far.toml"
    case.parent.mkdir()
    case.write_text("[[strap]]\nat_um = -200.0\nresistance_ohm = 300.0\n")
    rings.main([CELLS["nand3_1"]], DATA, CELLS, CORNER, rings.Setup(case=str(case)))
    print(f"the stand-in ran {bench.calls}")
    assert [setup.case for _, setup in bench.calls] == [str(case)]
    assert changed(planted) == []

    # the file's result goes under its own name
    setup = rings.Setup(None, str(case), CORNER.vdd)
    result = rings.result_path("nand3_1", tmp_path, setup, 11)
    assert result.name == f"nand3_1_11_{rail.case_name(case)}_1.8V.json"
    assert json.loads(result.read_text())["period_spice_rail_ps"] == 1665.5
    assert rings.sdf_path("nand3_1", tmp_path, setup, 11).is_file()


# run folders held by another run


def test_held_folder_refuses_the_run_before_any_cell_starts(monkeypatch, tmp_path):
    bench = StandInBench(monkeypatch, tmp_path)
    planted = plant_bench(tmp_path, ["nand3_1", "clkinv_8"])
    with store.lock(tmp_path / "rings" / "clkinv_8"):
        with pytest.raises(UsageError, match=f"another ucell-droop run \\(process {os.getpid()}\\)"):
            rings.main([CELLS["nand3_1"], CELLS["clkinv_8"]], DATA, CELLS, CORNER)
    print(f"the stand-in ran {bench.calls}")
    assert bench.calls == []
    assert changed(planted) == []


def project_with_netlists(tmp_path, names=("nand3_1", "clkinv_8")):
    """A copy of the project with the named cells' netlists from the project's own build."""
    folder = copy_project(tmp_path / "project")
    for name in names:
        target = folder / "build" / "extracted" / kit.netlist_path(CELLS[name]).name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(kit.netlist_path(CELLS[name]), target)
    return folder


def test_held_folder_refuses_the_command_and_touches_nothing(tmp_path):
    folder = project_with_netlists(tmp_path)
    build = folder / "build"
    planted = plant_bench(build, ["nand3_1", "clkinv_8"])
    with store.lock(build / "rings" / "clkinv_8"):
        done = run_cli(folder, "rings", "nand3_1", "clkinv_8")
    print(done.stdout, done.stderr)
    assert done.returncode == 2
    assert f"another ucell-droop run (process {os.getpid()}) is using {build / 'rings' / 'clkinv_8'}" in done.stderr
    assert changed(planted) == []
    assert not list((build / "rings").glob("*/spice_*"))


# input errors in a ring


def test_input_error_inside_a_ring_run_keeps_its_results(monkeypatch, tmp_path):
    bench = StandInBench(monkeypatch, tmp_path)
    planted = plant_bench(tmp_path, ["nand3_1", "clkinv_8"])
    bench.failing = {"nand3_1": UsageError("the kit's LEF has no macro sky130_fd_sc_hd__nand3_1")}
    with pytest.raises(UsageError, match="no macro"):
        rings.main([CELLS["nand3_1"], CELLS["clkinv_8"]], DATA, CELLS, CORNER)
    assert changed(planted) == []


def test_input_error_in_a_later_cell_keeps_its_results_and_reports_the_earlier(monkeypatch, tmp_path):
    bench = StandInBench(monkeypatch, tmp_path, period=1234.5)
    planted = plant_bench(tmp_path, ["nand3_1", "clkinv_8"])
    bench.failing = {"clkinv_8": UsageError("the kit's LEF has no macro sky130_fd_sc_hd__clkinv_8")}
    with pytest.raises(UsageError, match="no macro"):
        rings.main([CELLS["nand3_1"], CELLS["clkinv_8"]], DATA, CELLS, CORNER)
    report = rings.report_path(tmp_path).read_text()
    print(report)
    assert "nand3_1: ngspice 1234.5 ps" in report
    assert changed({path: text for path, text in planted.items() if "clkinv_8" in path.name}) == []


def test_input_error_inside_ring_spice_keeps_its_result(monkeypatch, tmp_path):
    planted = plant_bench(tmp_path, ["nand3_1"])

    def refused(*arguments, **keywords):
        raise UsageError("the kit's LEF has no macro sky130_fd_sc_hd__nand3_1")

    monkeypatch.setattr(ring, "run_spice", refused)
    with pytest.raises(UsageError, match="no macro"):
        ring.write_spice(CELLS["nand3_1"], CORNER, "far", tmp_path)
    assert changed(planted) == []


RING = 'ring = { input = "A", output = "Y", sides = { B = 1, C = 1 }, stages = 11 }'
BAD_RINGS = {
    "stage does not invert": ('ring = { input = "A", output = "Y", sides = { B = 1, C = 0 }, stages = 11 }',
                              "the stage A:B&!C does not invert Y"),
    "side pin the cell lacks": ('ring = { input = "A", output = "Y", sides = { B = 1, D = 1 }, stages = 11 }',
                                "side D is not an input of nand3_1 (A, B, C)"),
    "side pin past the cell's": ('ring = { input = "A", output = "Y", sides = { B = 1, C = 1, D = 1 }, stages = 11 }',
                                 "side D is not an input of nand3_1"),
    "side missing": ('ring = { input = "A", output = "Y", sides = { B = 1 }, stages = 11 }', "sides gives no value for C"),
    "side on the ring input": ('ring = { input = "A", output = "Y", sides = { A = 1, B = 1, C = 1 }, stages = 11 }',
                               "side A is the ring's own input"),
    "side not a logic value": ('ring = { input = "A", output = "Y", sides = { B = 2, C = 1 }, stages = 11 }',
                               "side B must be 0 or 1, not 2"),
    "input pin the cell lacks": ('ring = { input = "D", output = "Y", sides = { B = 1, C = 1 }, stages = 11 }',
                                 "input D is not an input of nand3_1"),
    "output pin the cell lacks": ('ring = { input = "A", output = "Z", sides = { B = 1, C = 1 }, stages = 11 }',
                                  "output Z is not an output of nand3_1"),
}


def cells_with_ring(folder, line):
    """A cells.toml whose nand3_1 ring is the given line."""
    text = (config.ROOT / "cells.toml").read_text()
    assert text.count(RING) == 1
    path = folder / "cells.toml"
    path.write_text(text.replace(RING, line))
    return path


@pytest.mark.parametrize("case", sorted(BAD_RINGS))
def test_bad_ring_is_an_input_error_at_load(case, tmp_path):
    line, message = BAD_RINGS[case]
    with pytest.raises(UsageError, match="cells.toml: \\[\\[cell\\]\\] nand3_1 ring: ") as raised:
        config.load_cells(cells_with_ring(tmp_path, line))
    print(raised.value)
    assert message in str(raised.value)


def test_good_ring_loads_as_written(tmp_path):
    _, cells = config.load_cells(cells_with_ring(tmp_path, RING))
    assert ring.ring_pattern(cells["nand3_1"]).key == "A:B&C"


@pytest.mark.parametrize("command", ["rings", "ring-spice"])
@pytest.mark.parametrize("case", ["stage does not invert", "side pin the cell lacks"])
def test_bad_ring_exits_2_and_keeps_every_ring_result(command, case, tmp_path):
    folder = project_with_netlists(tmp_path)
    line, message = BAD_RINGS[case]
    cells_with_ring(folder, line)
    planted = plant_bench(folder / "build", ["nand3_1"])
    done = run_cli(folder, command, "nand3_1")
    print(done.stdout, done.stderr)
    assert done.returncode == 2 and message in done.stderr and "Traceback" not in done.stderr
    assert changed(planted) == []


# options


def test_rings_on_the_ideal_case_is_refused_for_ring_spice(tmp_path):
    folder = copy_project(tmp_path / "project")
    done = run_cli(folder, "rings", "clkinv_8", "--rail", "ideal")
    print(done.stderr)
    assert done.returncode == 2
    assert "--rail ideal: the ideal case is for ring-spice only" in done.stderr
    assert "ideal.toml" not in done.stderr and "Traceback" not in done.stderr


def test_rings_help_gives_the_stage_limits(tmp_path):
    folder = copy_project(tmp_path / "project")
    done = run_cli(folder, "rings", "--help")
    assert done.returncode == 0
    text = " ".join(done.stdout.split())
    print(text)
    assert "--stages N an odd number from 3 to 1001" in text


def test_ring_not_signed_off_leaves_no_older_sdf(monkeypatch, tmp_path):
    bench = StandInBench(monkeypatch, tmp_path)
    planted = plant_bench(tmp_path, ["nand3_1"])

    # a ring whose arcs are left out of the library comes back without sign-off's figures or SDF
    def unsigned(cell, corner, folder, header=None, netlist=None, log=print, setup=None):
        bench.calls.append((cell.name, setup))
        periods = {name: 1665.5 for name in ("period_flat_ps", "period_droop_ps", "period_spice_ideal_ps",
                                              "period_spice_rail_ps")}
        return rings.figures(periods), {setup.name: 2.0, "loop": 1.0}, None

    monkeypatch.setattr(rings, "run", unsigned)
    rings.main([CELLS["nand3_1"]], DATA, CELLS, CORNER)
    assert not rings.sdf_path("nand3_1", tmp_path).exists()
    found = json.loads(rings.result_path("nand3_1", tmp_path).read_text())
    assert "period_sta_ps" not in found and found["period_droop_ps"] == 1665.5
    assert rings.report_path(tmp_path).read_text() != planted[rings.report_path(tmp_path)]


# the model first, and ngspice up to its stage limit


def stand_in_result(stages, delay_ps):
    """A ring's transitions as the model gives them, every stage taking delay_ps on either edge."""
    transitions, moment, edge = [], 0.0, "rise"
    for index in range(2 * stages * ring.PERIODS + 1):
        transitions.append(SimpleNamespace(stage=index % stages + 1, edge=edge, t_in_ps=moment, slew_ps=20.0,
                                           delay_ps=delay_ps))
        moment += delay_ps
        edge = "fall" if edge == "rise" else "rise"
    return SimpleNamespace(period_ps=2 * stages * delay_ps, transitions=transitions)


class StandInTools:
    """The model, ngspice and OpenSTA stood in for under the real rings.run, each call recorded in order."""

    def __init__(self, monkeypatch, build):
        self.calls = []
        monkeypatch.setattr(rings, "BUILD", build)
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        monkeypatch.setattr(rings.droop, "flat", self.flat)
        monkeypatch.setattr(rings.droop, "loop", self.loop)
        monkeypatch.setattr(ring, "run_spice", self.run_spice)
        monkeypatch.setattr(rings.sta, "period", self.period)
        monkeypatch.setattr(rings.sta, "write_sdf", self.write_sdf)
        monkeypatch.setattr(rings.kit, "kit_liberty", lambda cell, corner_name: Path("kit.lib"))

    def flat(self, model, cell, load, vdd, stages, neighbours=None):
        self.calls.append(("flat", stages))
        return stand_in_result(stages, 10.0)

    def loop(self, model, cell, load, vdd, row, log=print, stages=None, neighbours=None, **keywords):
        self.calls.append(("loop", stages))
        return stand_in_result(stages, 10.5)

    def run_spice(self, cell, corner, case, folder, header=None, netlist=None, log=print, stages=None):
        self.calls.append(("ngspice", rail.case_name(case), stages))
        return {"period_ps": 2 * stages * (10.2 if case == ring.IDEAL else 10.6)}

    def period(self, cell, liberty, slews, folder, sdf=None, stages=None):
        self.calls.append(("sta", Path(liberty).name, stages))
        return 2 * stages * (10.5 if sdf else 9.8), {}, ""

    def write_sdf(self, cell, delays, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("(DELAYFILE)\n")
        return path


def test_ring_past_the_spice_limit_is_predicted_without_a_reference(monkeypatch, tmp_path, capsys):
    tools = StandInTools(monkeypatch, tmp_path)

    # the next odd count above the limit, as the bench count of clkinv_8, so that the report is written too
    stages = rings.SPICE_MOST_STAGES + 2
    cell = replace(CELLS["clkinv_8"], ring=CELLS["clkinv_8"].ring | {"stages": stages})
    rings.main([cell], DATA, CELLS | {"clkinv_8": cell}, CORNER)
    shown = capsys.readouterr().out
    print(shown)

    print(f"a {stages}-stage ring runs the model and sign-off, and never ngspice: {tools.calls}")
    assert tools.calls == [("flat", stages), ("loop", stages), ("sta", "ucell_tt_025C_1v80.lib", stages),
                           ("sta", "kit.lib", stages), ("sta", "ucell_tt_025C_1v80.lib", stages)]

    print("its result keeps the model's and sign-off's figures, and no ngspice figure or time")
    found = json.loads(rings.result_path("clkinv_8", tmp_path).read_text())
    assert set(found) == {"period_flat_ps", "period_droop_ps", "period_sta_ps", "period_kit_ps", "sdf_period_error_ps",
                          "seconds"}
    assert found["period_droop_ps"] == pytest.approx(2 * stages * 10.5) and set(found["seconds"]) == {"loop"}
    assert rings.sdf_path("clkinv_8", tmp_path).is_file()

    print("the printed lines and the report say that it has no reference and why")
    reason = f"clkinv_8: no ngspice reference, because ngspice runs rings of at most 101 stages and this one has {stages}"
    assert reason in shown and "no ngspice reference for clkinv_8" in shown
    assert "period_spice" not in shown and "error_pct" not in shown
    report = rings.report_path(tmp_path).read_text()
    assert reason in report and "can't be read" not in report


def test_ring_at_the_spice_limit_runs_ngspice_after_the_model(monkeypatch, tmp_path):
    tools = StandInTools(monkeypatch, tmp_path)
    stages = rings.SPICE_MOST_STAGES
    setup = rings.Setup(stages, "far", CORNER.vdd)
    rings.main([CELLS["clkinv_8"]], DATA, CELLS, CORNER, setup)

    print(f"a {stages}-stage ring runs the model first, then ngspice on ideal supplies and on the rail: "
          f"{tools.calls[:4]}")
    assert tools.calls[:4] == [("flat", stages), ("loop", stages), ("ngspice", "ideal", stages),
                               ("ngspice", "far", stages)]

    print("its result holds ngspice's periods and the figures judged against them")
    found = json.loads(rings.result_path("clkinv_8", tmp_path, setup).read_text())
    for name in ("period_spice_ideal_ps", "period_spice_rail_ps", "period_error_pct", "flat_error_pct", "sta_error_pct"):
        assert name in found, name
    assert set(found["seconds"]) == {"loop", "ideal", "far"}


def test_ring_that_leaves_the_swept_supply_fails_before_ngspice(monkeypatch, tmp_path):
    def refused(*arguments, **keywords):
        pytest.fail("ngspice was started for a ring whose loop leaves the swept supplies")

    monkeypatch.setattr(ngspice, "run", refused)
    monkeypatch.setattr(ring, "run_spice", refused)
    monkeypatch.setattr(rings, "BUILD", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    # run the real loop, whose drop takes a ring at 1.55 V below the swept 1.50 V
    print("clkinv_8's 11-stage ring on the far rail at 1.55 V fails in the loop, naming the stage, before ngspice")
    with pytest.raises(RunError, match=r"stage \d+ .*swept") as raised:
        rings.main([CELLS["clkinv_8"]], DATA, CELLS, CORNER, rings.Setup(11, "far", 1.55))
    print(raised.value)
    assert not list(tmp_path.glob("rings/*/spice_*"))
