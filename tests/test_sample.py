"""Committed Liberty sample"""

from ucell_droop import config

SAMPLE = config.ROOT / "doc" / "samples" / "ucell_tt_025C_1v80.lib"


def test_sample_is_small_and_says_how_it_was_made():
    text = SAMPLE.read_text()
    assert SAMPLE.stat().st_size < 1_000_000
    assert text.startswith("/*") and "ucell-droop liberty" in text.splitlines()[0]
    for name in ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__clkinv_8"):
        assert f"cell (\"{name}\")" in text

    # with CCS
    assert text.count("output_current_rise") == text.count("output_current_fall") == 4
    assert text.count("receiver_capacitance ()") == 4
