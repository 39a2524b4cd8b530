"""The chains of small gates into clkinv_8: their nets, decks, OpenSTA's reading of them and the figures"""

import re

import pytest

from project import refused_without_library
from ucell_droop import ccs_path, chain_paths, config, kit, store
from ucell_droop.errors import RunError

LIBRARY = store.library_path("tt_025C_1v80")


def chain(gate="nand3_1", variant="bare"):
    _, cells = config.load_cells()
    return chain_paths.chain(cells, gate, variant)


@pytest.mark.parametrize("gate", chain_paths.GATES)
def test_chain_holds_five_pairs_into_a_nand2_1(gate):
    stages, nets = chain(gate)
    assert [cell.name for cell in stages] == [gate, "clkinv_8"] * 5 + ["nand2_1"]
    assert [net.name for net in nets] == ["in"] + [f"n{index}" for index in range(1, 11)] + ["out"]
    assert nets[-1].end_farad == pytest.approx(10e-15) and all(net.end_farad == 0.0 for net in nets[:-1])
    assert chain_paths.end_pin(stages) == "X11/A"


def test_bare_chain_puts_each_net_on_one_node_and_the_wired_one_its_ladder():
    corner = config.load_corners()["tt_025C_1v80"]
    stages, nets = chain()
    netlists = {cell.name: kit.netlist_path(cell) for cell in stages}
    text = ccs_path.deck(stages, nets, corner, netlists, "* header", "path.raw", chain_paths.STEP_PS)
    assert not [line for line in text.splitlines() if line.startswith("R")]
    assert [line.split()[1:] for line in text.splitlines() if line.startswith("C")] == [["out", "0", "1e-14"]]

    # X1 drives n1, which X2 reads on the same node
    x1, x2 = (line.split() for line in text.splitlines() if line.startswith(("X1 ", "X2 ")))
    assert "n1" in x1 and "n1" in x2 and "tran 1p" in text

    # each wired net is a ladder of 20 ohm and 2 fF
    stages, nets = chain(variant="wired")
    text = ccs_path.deck(stages, nets, corner, netlists, "* header", "path.raw", chain_paths.STEP_PS)
    resistors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("Rn4_")]
    capacitors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("Cn4_")]
    assert len(resistors) == ccs_path.SEGMENTS and sum(resistors) == pytest.approx(20.0)
    assert sum(capacitors) == pytest.approx(2e-15)


def test_opensta_reads_the_bare_chain_with_its_port_load(tmp_path):
    stages, nets = chain()
    text = ccs_path.run_sta(stages, nets, LIBRARY, tmp_path)
    found, timed = ccs_path.parse(text, stages)
    assert not (tmp_path / "path.spef").exists() and "unannotated" not in text

    # the last stage's output carries the port's 10 fF, and each calculator gives every pin
    cap = re.search(r"^\s*([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\d.]+ [v^] X11/Y ", text, re.M)
    print(f"X11/Y carries {float(cap[1]) * 1e3:.3f} fF")
    assert float(cap[1]) == pytest.approx(0.010, abs=1e-6)
    assert found[("dmp_ceff_elmore", "rise")]["X11/A"] > 0.5


def arrivals(stage_ps):
    """OpenSTA's arrivals in ns at each pin of the bare nand3_1 chain, from its stage delays in ps."""
    stages, _ = chain()
    found, moment = {"in": 0.0}, 0.0
    for index, cell in enumerate(stages, 1):
        found[f"X{index}/{cell.ring['input']}"] = moment / 1000
        moment += stage_ps[index - 1]
        found[f"X{index}/{cell.ring['output']}"] = moment / 1000
    found["out"] = moment / 1000
    return found


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_chain_error_is_the_worse_launch_edge_in_either_order(worse):
    stages, _ = chain()
    found = {(calculator, edge): arrivals([100.0 + extra] * 11) for calculator, extra in zip(chain_paths.CALCULATORS, (0.0, 2.0))
             for edge in ("rise", "fall")}

    # OpenSTA gives 1000 ps at X11/A with NLDM and 1020 ps with CCS on both edges
    spice = {edge: {"X11/A": 900.0 if edge == worse else 1050.0} for edge in ("rise", "fall")}
    result, errors = chain_paths.figures("nand3_1", "bare", stages, spice, found, [])
    print(result, errors)
    assert result["nand3_1_bare_nldm_error_pct"] == pytest.approx(100 * 100.0 / 900.0)
    assert result["nand3_1_bare_ccs_error_pct"] == pytest.approx(100 * 120.0 / 900.0)
    other = "fall" if worse == "rise" else "rise"
    assert errors[("dmp_ceff_elmore", other)] == pytest.approx(-100 * 50.0 / 1050.0)


def test_wired_chain_fails_where_a_stage_was_timed_from_nldm():
    stages, _ = chain(variant="wired")
    timed = sorted({cell.full_name for cell in stages})
    found = {(calculator, edge): arrivals([100.0 + extra] * 11) for calculator, extra in zip(chain_paths.CALCULATORS, (0.0, 2.0))
             for edge in ("rise", "fall")}
    spice = {edge: {"X11/A": 1000.0} for edge in ("rise", "fall")}
    assert chain_paths.figures("nand3_1", "wired", stages, spice, found, timed)[0]["nand3_1_wired_ccs_error_pct"] == pytest.approx(2.0)

    # one stage alike under both calculators, or a cell that the CCS trace leaves out
    found[("ccs_ceff", "fall")] = arrivals([102.0] * 10 + [100.0])
    with pytest.raises(RunError, match="stage X11's delay from the fall input"):
        chain_paths.figures("nand3_1", "wired", stages, spice, found, timed)
    found[("ccs_ceff", "fall")] = arrivals([102.0] * 11)
    with pytest.raises(RunError, match="not every cell"):
        chain_paths.figures("nand3_1", "wired", stages, spice, found, timed[:1])

    # a bare chain takes the CCS calculator's NLDM result as it comes
    stages, _ = chain()
    same = {(calculator, edge): arrivals([100.0] * 11) for calculator in chain_paths.CALCULATORS for edge in ("rise", "fall")}
    spice = {edge: {"X11/A": 900.0} for edge in ("rise", "fall")}
    assert chain_paths.figures("nand3_1", "bare", stages, spice, same, [])[0]["nand3_1_bare_ccs_error_pct"] == pytest.approx(100 / 9)


def test_chain_without_its_raw_result_fails(tmp_path):
    stages, nets = chain()
    with pytest.raises(RunError):
        ccs_path.spice_arrivals(tmp_path / "path.raw", stages, nets, 1.8)


def test_command_takes_no_cell_and_needs_its_library(tmp_path):
    folder = refused_without_library(tmp_path / "project", "chain-paths")
    assert not (folder / "build" / "chain_paths").exists()
