"""Pending list check"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pending_check", ROOT / ".ci" / "pending_check.py")
pending_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pending_check)

CONFIG = """\
name = "ucell"

[[spec]]
name = "timing_nand3_1"
figure = "unseen_nand3_1.delay_slew_ratio"
max = 1

[[spec]]
name = "playback_droop"
figure = "playback.peak_droop_error_pct"
max = 10
"""


def check(tmp_path, text, config=False):
    pending = tmp_path / "pending"
    pending.write_text(text)
    argv = [str(pending)]
    if config:
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / "ucell.toml").write_text(CONFIG)
        argv += ["--config", str(tmp_path / "signoff" / "ucell.toml")]
    return pending_check.main(argv)


def test_project_list_passes(capsys):
    status = pending_check.main([str(ROOT / "signoff" / "pending"), "--config", str(ROOT / "signoff" / "ucell.toml")])
    assert status == 0, capsys.readouterr().err
    print(capsys.readouterr().out)


def test_part_not_built_passes(tmp_path, capsys):
    text = ("# parts not built yet\n"
            "plan:model  not built yet: the degree-2 supply fit\n"
            "\n"
            "plan:bench:ccs_path    not built yet: the three-stage chain timed by OpenSTA\n"
            "review2:1\tnot built yet: CI simulates every pattern so that the unseen points test the fit\n")
    assert check(tmp_path, text) == 0
    assert "3 rows" in capsys.readouterr().out


def test_declared_exclusion_passes(tmp_path):
    text = "left-out:mux2i_1/S-Y/fall  left out in cells.toml, unseen slew error 1.3 times the limit\n"
    assert check(tmp_path, text) == 0


@pytest.mark.parametrize("row", [
    "ucell:spec:unseen_nand3_1_timing  delay error 1.3 times the limit",
    "plan:unseen:nand3_1  VGND charge error of 2.4 fC on the falling edge",
    "plan:bench:unseen_nand3_1  not built yet, although it misses the slew limit",
    "left-out:nand3_1  unseen delay error 1.3 times the limit",
    "ucell:reference  kit median error is 14% on clkinv_8",
    "ucell:reference:sky130_fd_sc_hd__nand3_1  not built yet: the extracted netlist",
    "*:reference  the median is still open",
    "plan:median  kit median error is 14% on clkinv_8",
])
def test_unseen_or_reference_row_fails(tmp_path, capsys, row):
    assert check(tmp_path, row + "\n") == 1
    assert "waives an accuracy figure" in capsys.readouterr().err


def test_timed_path_row_fails(tmp_path):
    assert check(tmp_path, "plan:bench:ring_clkinv_8  period_error_pct is 12 on the far case\n") == 1
    assert check(tmp_path, "ucell:spec:mapped_path_error  the path is 11% slow in OpenSTA\n") == 1
    assert check(tmp_path, "plan:chain_paths:nand3_1  the bare chain is 14.8% long in OpenSTA\n") == 1
    assert check(tmp_path, "plan:tree_paths:6x6_open  the tree is 13.0% short in OpenSTA\n") == 1


def test_spec_row_found_by_its_figure(tmp_path):
    assert check(tmp_path, "ucell:spec:timing_*  worst error 1.2 times the limit\n", config=True) == 1
    assert check(tmp_path, "ucell:spec:playback_droop  peak droop error is 12 percent\n", config=True) == 0

    # check that a wildcard row fails where the spec rows are not known
    assert check(tmp_path, "ucell:spec  every row is still open\n") == 1


@pytest.mark.parametrize("text", [
    "not built yet: the supply fit of the model\n",
    "plan:model\n",
    "plan:model  \n",
    "plan:model not built yet: the supply fit\n",
    "  plan:model  not built yet: the supply fit\n",
    "plan:model  not built\n",
    "plan:model  not built yet: the fit\nplan:model  not built yet: the fit\n",
])
def test_garbled_line_fails(tmp_path, capsys, text):
    assert check(tmp_path, text) == 1
    assert "line " in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert pending_check.main([str(tmp_path / "pending")]) == 1
    assert "missing" in capsys.readouterr().err

    # check that a missing configuration fails too
    (tmp_path / "pending").write_text("plan:model  not built yet: the supply fit\n")
    assert pending_check.main([str(tmp_path / "pending"), "--config", str(tmp_path / "ucell.toml")]) == 1
