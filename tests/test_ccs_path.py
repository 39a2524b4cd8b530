"""The wired chain: its SPEF, OpenSTA's report of it and the bench's figures"""

import re

import numpy as np
import pytest

from ucell_droop import ccs_path, config, kit, store
from ucell_droop.errors import RunError

LIBRARY = store.library_path("tt_025C_1v80")


def chain():
    _, cells = config.load_cells()
    return ccs_path.chain(cells)


def elmore(net, load_f):
    """The ladder's Elmore delay to its receiver in s: each resistor times all the capacitance past it."""
    farads = net.node_farads()
    farads[-1] += load_f
    return sum(net.ohm * farads[index:].sum() for index in range(1, len(farads)))


def test_wire_comes_from_the_kit():
    stages, nets = chain()
    cell = stages[0]
    assert [net.length_um for net in nets] == list(ccs_path.WIRES_UM)
    assert nets[1].ohm * ccs_path.SEGMENTS == pytest.approx(1000.0 * 0.125 / 0.14)
    assert nets[1].farad == pytest.approx(1000.0 * (0.14 * 25.7784e-6 + 2 * 40.567e-6) * 1e-12)
    assert kit.wire_capacitance(cell) == pytest.approx(84.743e-18, rel=1e-4)


def test_spef_read_back_with_its_resistance_and_capacitance(tmp_path):
    stages, nets = chain()
    (tmp_path / "path.v").write_text(ccs_path.verilog(stages))
    (tmp_path / "path.spef").write_text(ccs_path.spef(nets))
    script = ("report_net -digits 6 n1\nreport_checks -unconstrained > /dev/null\n"
              "puts \"elmore [sta::find_elmore [get_pins X1/Y] [get_pins X2/A] rise max]\"\n")
    text = ccs_path.sta_text({"liberty": LIBRARY, "verilog": tmp_path / "path.v", "spef": tmp_path / "path.spef",
                              "load_pf": "", "slew_ns": "0.05"}, tmp_path, script)
    wire = float(re.search(r"Wire capacitance: ([\d.]+)", text)[1]) * 1e-12
    found = float(re.search(r"^elmore (\S+)", text, re.M)[1])
    pin = float(re.search(r"X2/A input \S+ ([\d.]+)", text)[1]) * 1e-12
    expected = elmore(nets[1], pin)
    print(f"n1: wire {wire * 1e15:.3f} fF against {nets[1].farad * 1e15:.3f} fF, Elmore to X2/A {found * 1e12:.3f} ps "
          f"against the ladder's own sum {expected * 1e12:.3f} ps")
    assert wire == pytest.approx(nets[1].farad, rel=1e-4)
    assert found == pytest.approx(expected, rel=1e-3)


def test_missing_or_garbled_spef_fails(tmp_path):
    stages, nets = chain()
    (tmp_path / "path.v").write_text(ccs_path.verilog(stages))
    settings = {"liberty": LIBRARY, "verilog": tmp_path / "path.v", "spef": tmp_path / "path.spef", "load_pf": "",
                "slew_ns": "0.05"}
    with pytest.raises(RunError, match="OpenSTA on the wired chain failed"):
        ccs_path.sta_text(settings, tmp_path)
    (tmp_path / "path.spef").write_text(ccs_path.spef(nets).replace("*CONN", "*CONNECT", 1))
    with pytest.raises(RunError, match="OpenSTA on the wired chain failed"):
        ccs_path.sta_text(settings, tmp_path)


def arrivals(stage_ps, wire_ps=10.0):
    """OpenSTA's arrivals in ns at each pin of the chain, from stage and wire delays in ps."""
    stages, _ = chain()
    found, moment = {"in": 0.0}, 0.0
    for index, cell in enumerate(stages, 1):
        moment += wire_ps
        found[f"X{index}/{cell.ring['input']}"] = moment / 1000
        moment += stage_ps[index - 1]
        found[f"X{index}/{cell.ring['output']}"] = moment / 1000
    found["out"] = (moment + wire_ps) / 1000
    return found


def spice(total_ps):
    return {"out": total_ps}


def test_stage_timed_from_nldm_fails():
    stages, _ = chain()
    timed = [cell.full_name for cell in stages]
    found = {("dmp_ceff_elmore", edge): arrivals([50.0, 800.0, 200.0]) for edge in ("rise", "fall")}
    found |= {("ccs_ceff", edge): arrivals([52.0, 810.0, 201.0]) for edge in ("rise", "fall")}
    figures = ccs_path.figures({"rise": spice(1100.0), "fall": spice(1100.0)}, found, timed, stages)
    assert figures["nldm_path_error_pct"] == pytest.approx(100 * 10.0 / 1100.0)
    assert figures["ccs_path_error_pct"] == pytest.approx(100 * 3.0 / 1100.0)

    # the same delay with either calculator, at any stage, means NLDM was used
    found[("ccs_ceff", "fall")] = arrivals([52.0, 810.0, 200.0])
    with pytest.raises(RunError, match="stage X3's delay from the fall input"):
        ccs_path.figures({"rise": spice(1100.0), "fall": spice(1100.0)}, found, timed, stages)

    # and so does a cell that the CCS calculator does not report
    found[("ccs_ceff", "fall")] = arrivals([52.0, 810.0, 201.0])
    with pytest.raises(RunError, match="timed .*nand3_1.* from its vectors, not every cell"):
        ccs_path.figures({"rise": spice(1100.0), "fall": spice(1100.0)}, found, timed[1:2], stages)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_path_error_is_the_worse_edge_in_either_order(worse):
    stages, _ = chain()
    timed = [cell.full_name for cell in stages]
    found = {(calculator, edge): arrivals([50.0 + extra, 800.0 + extra, 200.0 + extra])
             for calculator, extra in zip(ccs_path.CALCULATORS, (0.0, 1.0)) for edge in ("rise", "fall")}
    measured = {edge: spice(1000.0 if edge == worse else 1060.0) for edge in ("rise", "fall")}
    figures = ccs_path.figures(measured, found, timed, stages)

    # OpenSTA gives 1090 ps with NLDM and 1093 ps with CCS on both edges
    assert figures["nldm_path_error_pct"] == pytest.approx(100 * 90.0 / 1000.0)
    assert figures["ccs_path_error_pct"] == pytest.approx(100 * 93.0 / 1000.0)


def test_garbled_report_fails():
    stages, _ = chain()
    with pytest.raises(RunError, match="no rise path with dmp_ceff_elmore"):
        ccs_path.parse("path ccs_ceff rise\n", stages)
    text = "\n".join(f"path {calculator} {edge}\n   0.5 0.5 v X1/Y (cell)\n   1.000000   data arrival time"
                     for calculator in ccs_path.CALCULATORS for edge in ("rise", "fall"))
    with pytest.raises(RunError, match="passes"):
        ccs_path.parse(text, stages)


def test_deck_carries_the_same_ladders(tmp_path):
    stages, nets = chain()
    netlists = {cell.name: kit.netlist_path(cell) for cell in stages}
    corner = config.load_corners()["tt_025C_1v80"]
    text = ccs_path.deck(stages, nets, corner, netlists, "* header", "path.raw")
    resistors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("Rn1_")]
    capacitors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("Cn1_")]
    assert len(resistors) == ccs_path.SEGMENTS and sum(resistors) == pytest.approx(1000.0 * 0.125 / 0.14, rel=1e-5)
    assert sum(capacitors) == pytest.approx(nets[1].farad, rel=1e-5)
    assert np.isclose(capacitors[0], capacitors[1] / 2, rtol=1e-5)
