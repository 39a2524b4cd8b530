"""Cells, patterns and functions"""

import pytest

from ucell_droop import config
from ucell_droop.errors import UsageError


def test_pattern_counts_of_every_cell():
    _, cells = config.load_cells()
    counts = {name: len(cell.patterns) for name, cell in cells.items()}
    assert counts == {"nand3_1": 3, "a22oi_2": 12, "mux2i_1": 6, "xnor2_1": 4, "fa_1": 12, "clkinv_8": 1}
    assert sum(counts.values()) == 38

    # check the quiet transitions: 35 over nand3_1, a22oi_2 and mux2i_1
    quiet = {name: len(cell.quiet) for name, cell in cells.items()}
    assert quiet == {"nand3_1": 9, "a22oi_2": 20, "mux2i_1": 6, "xnor2_1": 0, "fa_1": 0, "clkinv_8": 0}


def test_senses_and_edges():
    _, cells = config.load_cells()
    nand = cells["nand3_1"].pattern("A:B&C")
    assert nand.outputs == (("Y", -1),)
    assert nand.output_edge("Y", "rise") == "fall"

    # check a non-unate pin: xnor2 A with B=0 is negative, with B=1 positive
    xnor = cells["xnor2_1"]
    assert xnor.pattern("A:!B").outputs == (("Y", -1),)
    assert xnor.pattern("A:B").outputs == (("Y", 1),)
    assert xnor.pattern("A:B").output_edge("Y", "rise") == "rise"

    # check that both fa_1 outputs follow A where B differs from CIN
    full_adder = cells["fa_1"].pattern("A:B&!CIN")
    assert dict(full_adder.outputs) == {"COUT": 1, "SUM": -1}


def test_evaluate_precedence():
    state = {"A": 1, "B": 0, "C": 1}
    assert config.evaluate("A | B & C", state) == 1
    assert config.evaluate("!A | B", state) == 0
    assert config.evaluate("A ^ C | B", state) == 0
    assert config.evaluate("!(A & C)", state) == 0


def test_evaluate_bad_input_fails():
    with pytest.raises(UsageError):
        config.evaluate("A & D", {"A": 1})
    with pytest.raises(UsageError):
        config.evaluate("A & (B", {"A": 1, "B": 1})
    with pytest.raises(UsageError):
        config.evaluate("A $ B", {"A": 1, "B": 1})


def test_pattern_count_mismatch_fails(tmp_path):
    text = (config.ROOT / "cells.toml").read_text().replace("patterns = 3", "patterns = 4", 1)
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(UsageError, match="nand3_1"):
        config.load_cells(path)


def test_unknown_cell_fails():
    with pytest.raises(UsageError, match="nand9_1"):
        config.get_cell("nand9_1")


def test_garbled_grids_fail(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text("[nand3_1]\nslew_ps = [5, 3]\nload_ff = [1, 2]\nlast_load_ff = 2\nmet = true\n")
    with pytest.raises(UsageError, match="rise strictly"):
        config.load_grids(path)
    path.write_text("[nand3_1]\nslew_ps = [5, 6\n")
    with pytest.raises(Exception):
        config.load_grids(path)
    with pytest.raises(UsageError, match="missing"):
        config.load_grids(tmp_path / "none.toml")
