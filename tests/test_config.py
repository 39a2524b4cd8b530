"""Cells, patterns and functions"""

import pytest

from ucell_droop import config
from ucell_droop.errors import UsageError


def test_pattern_counts_of_every_cell():
    _, cells = config.load_cells()
    counts = {name: len(cell.patterns) for name, cell in cells.items()}
    assert counts == {"nand3_1": 3, "a22oi_2": 12, "mux2i_1": 6, "xnor2_1": 4, "fa_1": 12, "clkinv_8": 1, "nand2_1": 2,
                      "clkbuf_1": 1}
    assert sum(counts.values()) == 41

    # check the quiet transitions: 37 over nand3_1, a22oi_2, mux2i_1 and nand2_1
    quiet = {name: len(cell.quiet) for name, cell in cells.items()}
    assert quiet == {"nand3_1": 9, "a22oi_2": 20, "mux2i_1": 6, "xnor2_1": 0, "fa_1": 0, "clkinv_8": 0, "nand2_1": 2,
                     "clkbuf_1": 0}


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


def test_non_unate_patterns_of_mux2i_1_and_xnor2_1():
    _, cells = config.load_cells()

    # mux2i_1: A0 and A1 invert where S selects them, S inverts or follows by the data it selects
    mux = cells["mux2i_1"]
    found = {pattern.key: dict(pattern.outputs)["Y"] for pattern in mux.patterns}
    assert found == {"A0:!A1&!S": -1, "A0:A1&!S": -1, "A1:!A0&S": -1, "A1:A0&S": -1, "S:!A0&A1": -1, "S:A0&!A1": 1}
    assert {pattern.key for pattern in mux.quiet} == {"A0:!A1&S", "A0:A1&S", "A1:!A0&!S", "A1:A0&!S", "S:!A0&!A1", "S:A0&A1"}
    for key, rise_gives in (("S:!A0&A1", "fall"), ("S:A0&!A1", "rise")):
        assert mux.pattern(key).output_edge("Y", "rise") == rise_gives
        assert mux.pattern(key).output_edge("Y", "fall") == ("rise" if rise_gives == "fall" else "fall")

    # xnor2_1: both pins are non-unate, each inverting with the other low and following it high
    xnor = cells["xnor2_1"]
    found = {pattern.key: dict(pattern.outputs)["Y"] for pattern in xnor.patterns}
    assert found == {"A:!B": -1, "A:B": 1, "B:!A": -1, "B:A": 1}
    assert xnor.quiet == []


def test_pin_unate_in_one_state_non_unate_over_its_states_and_quiet_in_others():
    # Y = A & B | !A & C: A follows with B high and C low, inverts with B low and C high, and switches
    # nothing where B equals C
    patterns, quiet = config.derive_patterns(["A", "B", "C"], {"Y": "A & B | !A & C"})
    found = {pattern.key: dict(pattern.outputs)["Y"] for pattern in patterns if pattern.pin == "A"}
    assert found == {"A:B&!C": 1, "A:!B&C": -1}
    assert {pattern.key for pattern in quiet if pattern.pin == "A"} == {"A:!B&!C", "A:B&C"}

    # B and C are unate over every state that passes them
    assert {dict(pattern.outputs)["Y"] for pattern in patterns if pattern.pin == "B"} == {1}
    assert {dict(pattern.outputs)["Y"] for pattern in patterns if pattern.pin == "C"} == {1}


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


@pytest.mark.parametrize("stages, message", [("", "has no 'stages'"), (", stages = 10", "odd number from 3 to 1001, not 10"),
                                             (", stages = 1", "odd number from 3 to 1001, not 1"),
                                             (", stages = 1003", "odd number from 3 to 1001, not 1003"),
                                             (', stages = "11"', "not a int")])
def test_ring_stage_count_is_required_and_odd(tmp_path, stages, message):
    text = (config.ROOT / "cells.toml").read_text()
    path = tmp_path / "cells.toml"
    path.write_text(text.replace('sides = { B = 1, C = 1 }, stages = 11 }', f'sides = {{ B = 1, C = 1 }}{stages} }}'))
    with pytest.raises(UsageError, match=message):
        config.load_cells(path)
    path.write_text(text)
    assert config.load_cells(path)[1]["nand3_1"].ring["stages"] == 11
