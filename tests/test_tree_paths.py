"""The trees of clkinv_8: their netlists, decks, OpenSTA's reading of them and the figures"""

import re

import pytest

from project import refused_without_library
from ucell_droop import ccs_path, config, kit, store, tree_paths
from ucell_droop.errors import RunError

LIBRARY = store.library_path("tt_025C_1v80")


def tree(name="6x6_loaded"):
    _, cells = config.load_cells()
    return tree_paths.Tree(cells, name)


def test_trees_are_the_named_rows_and_fanouts():
    assert {name: value[:2] for name, value in tree_paths.TREES.items()} == {
        "6x4_open": (6, 4), "6x6_open": (6, 6), "6x4_loaded": (6, 4), "6x6_loaded": (6, 6), "5x8_loaded": (5, 8)}
    found = tree("5x8_loaded")
    assert [cell.name for cell in found.stages] == ["clkinv_8"] * 6
    assert found.end_pin() == "X6/A"

    # every stage's output reaches the next stage and seven side receivers
    sides = found.sides()
    assert len(sides) == 5 * 7 and {source for _, source, _ in sides} == {f"n{index}" for index in range(1, 6)}
    assert len({target for _, _, target in sides}) == len(sides)
    with pytest.raises(RunError, match="no tree named 7x2"):
        tree("7x2")


def test_verilog_gives_each_stage_its_fanout():
    text = tree_paths.verilog(tree("6x4_open"))
    readers = re.findall(r"\.A\((\w+)\)", text)
    print(text)
    assert readers.count("in") == 1 and readers.count("out") == 0
    assert all(readers.count(f"n{index}") == 4 for index in range(1, 7))
    assert re.search(r"X7 \(\.A\(n6\), \.Y\(out\)\)", text)


@pytest.mark.parametrize("name, side_farads", [("6x4_open", []), ("6x4_loaded", [2e-14] * 18)])
def test_deck_holds_side_receivers_and_their_loads(name, side_farads):
    corner = config.load_corners()["tt_025C_1v80"]
    found = tree(name)
    text = tree_paths.deck(found, corner, kit.netlist_path(found.cell), "* header", "path.raw")
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    capacitors = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert len(instances) == 7 + 18 and not [line for line in text.splitlines() if line.startswith("R")]
    assert capacitors.pop("out") == pytest.approx(1e-14)
    assert sorted(capacitors.values()) == pytest.approx(side_farads)

    # n3 is X3's output and the input of X4 and three side receivers
    assert sum(1 for fields in instances if "n3" in fields) == 5 and "tran 2p" in text


def test_opensta_reads_the_tree_with_its_fanout(tmp_path):
    found = tree("6x6_open")
    text = tree_paths.run_sta(found, LIBRARY, tmp_path)
    arrivals, _ = ccs_path.parse(text, found.stages)

    # each stage's output carries six clkinv_8 inputs, the last one only the port's 10 fF
    pin = float(re.search(r"rise_capacitance : ([\d.]+)", LIBRARY.read_text().split("cell (\"sky130_fd_sc_hd__clkinv_8\")")[1])[1])
    caps = [float(match) for match in re.findall(r"^\s*([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\d.]+ [v^] X\d/Y ", text, re.M)]
    print(f"clkinv_8 A rise {pin * 1e3:.3f} fF; loads {caps}")
    assert len(caps) == 2 * 2 * 7
    assert caps[0] == pytest.approx(0.010, abs=1e-6) or max(caps) > 5 * pin
    assert arrivals[("dmp_ceff_elmore", "rise")]["X7/A"] > 0.3


def arrivals(stage_ps, count=7):
    found, moment = {"in": 0.0}, 0.0
    for index in range(1, count + 1):
        found[f"X{index}/A"] = moment / 1000
        moment += stage_ps
        found[f"X{index}/Y"] = moment / 1000
    found["out"] = moment / 1000
    return found


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_tree_error_is_the_worse_launch_edge_in_either_order(worse):
    found = tree("6x6_open")
    sta = {(calculator, edge): arrivals(100.0 + extra) for calculator, extra in zip(tree_paths.CALCULATORS, (0.0, 3.0))
           for edge in ("rise", "fall")}

    # OpenSTA gives 600 ps at X7/A with NLDM and 618 ps with CCS on both edges
    spice = {edge: {"X7/A": 700.0 if edge == worse else 590.0} for edge in ("rise", "fall")}
    result, errors = tree_paths.figures(found, spice, sta)
    print(result, errors)
    assert result["tree_6x6_open_nldm_error_pct"] == pytest.approx(100 * 100.0 / 700.0)
    assert result["tree_6x6_open_ccs_error_pct"] == pytest.approx(100 * 82.0 / 700.0)
    other = "fall" if worse == "rise" else "rise"
    assert errors[("dmp_ceff_elmore", other)] == pytest.approx(100 * 10.0 / 590.0)


def test_tree_without_its_raw_result_fails(tmp_path):
    found = tree()
    with pytest.raises(RunError):
        ccs_path.spice_arrivals(tmp_path / "path.raw", found.stages, found.nets(), 1.8)
    with pytest.raises(KeyError):
        tree_paths.figures(found, {"rise": {}, "fall": {}}, {})


def test_command_takes_no_cell_and_needs_its_library(tmp_path):
    folder = refused_without_library(tmp_path / "project", "tree-paths")
    assert not (folder / "build" / "tree_paths").exists()
