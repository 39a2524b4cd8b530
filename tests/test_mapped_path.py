"""The mapped design: its netlist, OpenSTA's paths, the states that sensitise them and the ngspice deck"""

import re
import shutil

import numpy as np
import pytest

from project import refused_without_library, run_cli
from ucell_droop import ccs_path, config, mapped_path, store
from ucell_droop.errors import RunError

CASES = config.ROOT / "tests" / "cases" / "mapped_path"
LIBRARY = store.library_path("tt_025C_1v80")
EDGES = {"^": "rise", "v": "fall"}


def load(path=CASES / "tiny.v"):
    data, cells = config.load_cells()
    return mapped_path.read_netlist(path, cells, data["library"]["prefix"]), cells


def path_of(label, design, arrival=0.0):
    """A path from its label (a^ u3/A^ u3/Yv zv), with the cells of its stages from the design."""
    pins = tuple((token[:-1], EDGES[token[-1]]) for token in label.split())
    found = mapped_path.TimingPath(pins, (), tuple([0.0] * (len(pins) - 1) + [arrival]))
    kinds = tuple(design.instances[instance].cell.full_name for instance, _, _ in found.stages())
    return mapped_path.TimingPath(pins, kinds, found.arrivals)


def survey():
    return (CASES / "survey.txt").read_text()


# the netlist

def test_netlist_read_with_its_ports_and_pins(tmp_path):
    design, _ = load()
    print(f"tiny: inputs {design.inputs}, outputs {design.outputs}, instances {list(design.instances)}")
    assert (design.top, design.inputs, design.outputs) == ("tiny", ["a", "b", "c", "s"], ["y", "z", "w"])
    assert design.instances["u4"].pins == {"A0": "n1", "A1": "c", "S": "s", "Y": "w"}
    assert design.instances["u4"].cell.name == "mux2i_1"

    # a tie, a bus and an assign that nothing reads
    two, _ = load(CASES / "two.v")
    assert two.instances["u2"].pins["C"] == "1'h1"
    text = (CASES / "two.v").read_text().replace("  input b;", "  input [1:0] d;\n  input b;")
    text = text.replace("  wire n1;", "  wire n1;\n  wire spare;\n  assign spare = n1;")
    (tmp_path / "bus.v").write_text(text)
    bus, _ = load(tmp_path / "bus.v")
    assert bus.inputs == ["a", "d[1]", "d[0]", "b"]


@pytest.mark.parametrize("old, new, message", [
    (None, None, r"can't read the mapped netlist .*gone\.v"),
    ("    .Y(n1)\n  );", "    .Y(n1)\n  ) ", r"can't read the connection '\.Y\(n1\) \) sky130_fd_sc_hd__nand3_1 u2"),
    ("  wire n1;", "  wire n1;\n  always n1;", "can't read 'always n1'"),
    ("sky130_fd_sc_hd__clkinv_8 u1", "sky130_fd_sc_hd__inv_1 u1", "instance u1 is a sky130_fd_sc_hd__inv_1, which is not a cell"),
    ("    .B(b),", "    .B(),", r"input B of u2 \(sky130_fd_sc_hd__nand3_1\) is not connected"),
    ("    .B(b),", "    .D(b),", r"can't read the connection '\.D\(b\)' of u2"),
    ("  wire n1;", "  wire n1;\n  assign y = n1;", "'assign y = n1' joins two nets"),
    ("module two(a, b, y);", "module two(a, b, y);\n  inout q;", "the bench takes no inout port"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "gone.v"
    if old is not None:
        text = (CASES / "two.v").read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    print(f"expecting: {message}")
    with pytest.raises(RunError, match=message):
        load(path)


# OpenSTA's reports

def test_paths_read_from_the_report():
    paths, inside = mapped_path.parse_paths(survey())
    print("\n".join(f"{path.label()}: {path.arrival} ns" for path in paths))
    assert len(paths) == 6 and inside == 1
    assert paths[0].label() == "cv u4/A1v u4/Y^ w^"
    assert paths[0].kinds == ("sky130_fd_sc_hd__mux2i_1",)
    assert paths[0].arrivals == (0.0, 0.000148, 0.31144, 0.311981)
    assert paths[3].stages() == [("u1", "A", "Y"), ("u4", "A0", "Y")]
    assert (paths[3].start, paths[3].edge, paths[3].end) == ("a", "fall", "w")


@pytest.mark.parametrize("old, new, message", [
    (None, "", "reported no path"),
    ("               0.311981   data arrival time\n", "", "has 0 data arrival times"),
    ("   0.000148    0.000148 v u4/A1 (sky130_fd_sc_hd__mux2i_1)\n", "",
     "does not run from that input port through cells"),
    ("0.311440 ^ u4/Y (sky130", "0.311440 ^ u3/Y (sky130", "can't be read at u4/A1 and u3/Y"),
    ("   0.000541    0.311981 ^ w (out)", "   0.000541    0.300000 ^ w (out)", "arrives at 0.3 at w"),
    ("Endpoint: w (output port)\n", "", "has no endpoint"),
])
def test_garbled_report_fails(old, new, message):
    text = new if old is None else survey().replace(old, new, 1)
    assert old is None or text != survey()
    with pytest.raises(RunError, match=message):
        mapped_path.parse_paths(text)


def test_timed_paths_read_with_both_calculators():
    design, _ = load()
    chosen, _, _ = mapped_path.choose(design, mapped_path.parse_paths(survey())[0])
    text = (CASES / "timed.txt").read_text()
    found, timed = mapped_path.parse_timed(text, chosen)
    print(found)
    assert found[("worst", "dmp_ceff_elmore")]["w"] == 0.311981
    assert found[("worst", "ccs_ceff")]["w"] == 0.31369
    assert found[("kinds", "ccs_ceff")] == {"a": 0.0, "u1/A": 0.0, "u1/Y": 0.042322, "u4/A0": 0.042515,
                                           "u4/Y": 0.153183, "w": 0.153784}
    assert set(timed) == {f"sky130_fd_sc_hd__{name}" for name in ("clkinv_8", "nand3_1", "mux2i_1")}

    # another path, or none, with a calculator fails
    with pytest.raises(RunError, match=r"OpenSTA's worst path with dmp_ceff_elmore is not av u1/Av"):
        mapped_path.parse_timed(text, {"worst": chosen["kinds"]})
    with pytest.raises(RunError, match="reported no kinds path with ccs_ceff"):
        mapped_path.parse_timed(text.split("path kinds ccs_ceff")[0], chosen)


# sensitisation

def test_states_that_sensitise_a_path_by_hand():
    design, _ = load()

    # u3's other inputs must both be high, and s is free
    found = mapped_path.sensitising(design, path_of("a^ u3/A^ u3/Yv zv", design))
    print(found)
    assert [assignment for assignment, _ in found] == [{"b": 1, "c": 1, "s": 0}, {"b": 1, "c": 1, "s": 1}]
    assert mapped_path.side_states(found) == ([((("u3/B", 1, 1), ("u3/C", 1, 1)), {"b": 1, "c": 1, "s": 0})], 1)

    # the mux needs s low, and its A1 (c) gives two side states; b changes none of them
    found = mapped_path.sensitising(design, path_of("av u1/Av u1/Y^ u4/A0^ u4/Yv wv", design))
    assert [assignment for assignment, _ in found] == [{"b": b, "c": c, "s": 0} for b in (0, 1) for c in (0, 1)]
    states, count = mapped_path.side_states(found)
    assert count == 2 and [assignment for _, assignment in states] == [{"b": 0, "c": 0, "s": 0}, {"b": 0, "c": 1, "s": 0}]
    assert [state for state, _ in states] == [(("u4/A1", 0, 0), ("u4/S", 0, 0)), (("u4/A1", 1, 1), ("u4/S", 0, 0))]
    assert mapped_path.side_states(found, most=1) == (states[:1], 2)


def test_path_that_no_state_sensitises_fails_naming_it():
    design, _ = load()

    # y is !(a & !a & b), always high
    with pytest.raises(mapped_path.FalsePath, match=re.escape("the path a^ u2/A^ u2/Yv yv switch")):
        mapped_path.sensitising(design, path_of("a^ u2/A^ u2/Yv yv", design))
    with pytest.raises(mapped_path.FalsePath, match=re.escape("path av u1/Av u1/Y^ u2/B^ u2/Yv yv switch")):
        mapped_path.sensitising(design, path_of("av u1/Av u1/Y^ u2/B^ u2/Yv yv", design))

    # a path that the netlist does not hold
    with pytest.raises(RunError, match="leaves u3/Y on one net and enters w on another"):
        mapped_path.sensitising(design, path_of("a^ u3/A^ u3/Yv wv", design))
    with pytest.raises(RunError, match="names the pin u3/D"):
        mapped_path.sensitising(design, mapped_path.TimingPath((("a", "rise"), ("u3/D", "rise"), ("u3/Y", "fall"),
                                                               ("z", "fall")), ("x",), (0.0,) * 4))


def test_chosen_paths_pass_over_false_ones():
    design, _ = load()
    paths, _ = mapped_path.parse_paths(survey())
    chosen, found, passed = mapped_path.choose(design, paths)
    for role, path in chosen.items():
        print(f"{role}: {path.label()}, passing over {[other.label() for other in passed[role]]}")
    assert chosen["worst"].label() == "cv u4/A1v u4/Y^ w^" and passed["worst"] == []
    assert chosen["kinds"].label() == "av u1/Av u1/Y^ u4/A0^ u4/Yv wv"
    assert [path.label() for path in passed["kinds"]] == ["av u1/Av u1/Y^ u2/B^ u2/Yv yv", "a^ u1/A^ u1/Yv u2/Bv u2/Y^ y^"]
    assert len(found["kinds"]) == 4

    # no true path at all
    false = [path for path in paths if path.end == "y"]
    with pytest.raises(mapped_path.FalsePath, match="sensitises any of the 3 paths"):
        mapped_path.choose(design, false)


def test_named_path_is_the_slowest_true_one_between_its_ends(monkeypatch):
    design, _ = load()
    paths, _ = mapped_path.parse_paths(survey())
    monkeypatch.setattr(mapped_path, "NAMED", {"tiny": {"named": ("a", "fall", "w")}})
    chosen, found, passed = mapped_path.choose(design, paths)
    print({role: path.label() for role, path in chosen.items()})
    assert chosen["named"].label() == "av u1/Av u1/Y^ u4/A0^ u4/Yv wv" and passed["named"] == []
    assert set(chosen) == {"worst", "kinds", "named"} and len(found["named"]) == 4

    # both paths from a falling to y are false, and no other path stands in for them
    monkeypatch.setattr(mapped_path, "NAMED", {"tiny": {"named": ("a", "fall", "y")}})
    with pytest.raises(mapped_path.FalsePath, match="any of the 1 paths that OpenSTA listed for the named path"):
        mapped_path.choose(design, paths)
    monkeypatch.setattr(mapped_path, "NAMED", {"tiny": {"named": ("b", "rise", "w")}})
    with pytest.raises(mapped_path.FalsePath, match="any of the 0 paths"):
        mapped_path.choose(design, paths)


def test_held_inputs_as_the_script_takes_them():
    assert mapped_path.cases({"a[2]": 0, "cin": 1}) == "{a[2]} 0 {cin} 1"
    assert mapped_path.cases({}) == ""


def without_groups(text, cell, pin, whens):
    """A library's text without the timing groups of a cell's pin whose `when` is one of whens (None: none)."""
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    position = start
    while True:
        position = text.find("timing () {", position + 1)
        if position < 0 or position > text.find('\n  cell (', start + 1) > 0:
            return text
        depth, end = 0, position
        while True:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
            if text[end - 1] == "}" and depth == 0:
                break
        group = text[position:end]
        when = re.search(r'\n\s*when : "([^"]*)";', group)
        if f'related_pin : "{pin}";' in group and (when[1] if when else None) in whens:
            text = text[:position] + text[end:]
            position -= 1


def held_timing(folder, liberty, then=None):
    """OpenSTA's arrival and slew at each pin of held.v's path from a rising with b held high: through
    mapped.tcl, or through the lines of then after the design is read."""
    design, cells = load(CASES / "held.v")
    nets = mapped_path.wires(design, cells["clkinv_8"])
    folder.mkdir()
    (folder / "held.spef").write_text(ccs_path.spef(nets, "held", "ucell-droop mapped-path"))
    settings = {"liberty": liberty, "verilog": CASES / "held.v", "top": "held", "spef": folder / "held.spef",
                "slew_ns": "0.05", "survey": 0, "group_count": 1, "endpoint_count": 1}
    path = path_of("a^ u1/A^ u1/Y^ u2/A^ u2/Yv yv", design)
    if then:
        text = ccs_path.sta_text(settings | {"paths": ""}, folder, then, mapped_path.SCRIPT, "the mapped design")
    else:
        steps = f"named {{{mapped_path.path_steps(path)}}} {{{mapped_path.cases({'b': 1})}}}"
        text = mapped_path.run_sta(folder, settings, False, steps)
        mapped_path.parse_timed(text, {"named": path})
    parts = re.split(r"^path named (\w+)$", text, flags=re.M)
    reports = dict(zip(parts[1::2], parts[2::2])) if not then else {"dmp_ceff_elmore": text}
    return {calculator: {pin: (float(slew), float(time)) for slew, time, pin in
                         re.findall(r"^\s*(?:[\d.]+\s+)?([\d.]+)\s+[\d.]+\s+([\d.]+) [v^] (\S+) \(", report, re.M)}
            for calculator, report in reports.items()}


def test_held_path_takes_only_the_arcs_of_its_state(tmp_path):
    # Without the xnor2_1 groups of A that b high rules out, OpenSTA can only take A's own arc with B high.
    full = LIBRARY.read_text()
    stripped = without_groups(full, "xnor2_1", "A", (None, "!B"))
    assert stripped.count("timing () {") == full.count("timing () {") - 2
    (tmp_path / "stripped.lib").write_text(stripped)
    held = held_timing(tmp_path / "held", LIBRARY)
    alone = held_timing(tmp_path / "alone", tmp_path / "stripped.lib")
    for calculator in mapped_path.CALCULATORS:
        print(f"{calculator}: u1/Y held {held[calculator]['u1/Y']}, with the ruled-out groups taken out "
              f"{alone[calculator]['u1/Y']}")
        assert held[calculator]["u1/Y"] == pytest.approx(alone[calculator]["u1/Y"], abs=2e-6)
        assert held[calculator]["y"] == pytest.approx(alone[calculator]["y"], abs=2e-6)
    held = held["dmp_ceff_elmore"]

    # case analysis alone leaves the ruled-out arcs' slew in u1/Y's
    lines = "set_case_analysis 1 [get_ports b]\nreport_checks -rise_from [get_ports a] -to [get_ports y] -unconstrained -digits 6 -fields {slew}\n"
    plain = held_timing(tmp_path / "plain", LIBRARY, lines)["dmp_ceff_elmore"]
    print(f"u1/Y with case analysis alone: {plain['u1/Y']}")
    assert plain["u1/Y"][0] > 1.2 * held["u1/Y"][0]


# wires, SPEF and the deck

def test_nets_are_branches_of_one_spef_net(tmp_path):
    design, cells = load()
    nets = mapped_path.wires(design, cells["clkinv_8"])
    branches = [net for net in nets if net.name == "n1"]
    assert [net.receiver for net in branches] == [("u2", "B"), ("u4", "A0")]
    assert branches[1].nodes()[1] == f"n1:{ccs_path.SEGMENTS}"
    text = ccs_path.spef(nets, "tiny", "ucell-droop mapped-path")
    assert text.count("*D_NET") == 8 and "*P w O" in text and "*P a I" in text

    # OpenSTA reads every net whole
    (tmp_path / "tiny.spef").write_text(text)
    settings = {"liberty": LIBRARY, "verilog": CASES / "tiny.v", "top": "tiny", "spef": tmp_path / "tiny.spef",
                "slew_ns": "0.05", "survey": 0, "group_count": 1, "endpoint_count": 1, "paths": ""}
    found = ccs_path.sta_text(settings, tmp_path, "report_net -digits 6 n1\n", mapped_path.SCRIPT, "the mapped design")
    wire = float(re.search(r"Wire capacitance: ([\d.]+)", found)[1]) * 1e-12
    print(f"n1: {wire * 1e15:.4f} fF of wire in OpenSTA, against two branches of {branches[0].farad * 1e15:.4f} fF")
    assert wire == pytest.approx(2 * branches[0].farad, rel=1e-4)


def canonical(text):
    """A deck's lines without comments, element names or layout: R and C as their nodes and value."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "RC" and len(words) == 4:
            found.append((words[0][0], tuple(sorted(words[1:3])), f"{float(words[3]):.5e}"))
        else:
            found.append(tuple(words))
    return sorted(found)


def test_deck_of_two_cells_against_one_by_hand(monkeypatch):
    monkeypatch.setattr(ccs_path, "SEGMENTS", 2)
    monkeypatch.setattr(mapped_path, "SEGMENTS", 2)
    design, cells = load(CASES / "two.v")
    nets = mapped_path.wires(design, cells["clkinv_8"])
    netlists = {name: CASES / "cells" / f"sky130_fd_sc_hd__{name}.spice" for name in ("clkinv_8", "nand3_1")}
    path = path_of("a^ u1/A^ u1/Yv u2/Av u2/Y^ y^", design)
    text = mapped_path.deck(design, nets, path, {"b": 1}, netlists, ".param vdd=1.8", 900.0)
    expected = (CASES / "two.sp").read_text().replace("CASES", str(CASES))
    print(text)
    assert canonical(text) == canonical(expected)


# measurement and figures

def test_settled_crossing_takes_the_edge_that_stays():
    time = np.arange(8.0)
    glitch = [0.0, 0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    assert mapped_path.settled_crossing(time, glitch, 0.5, True) == pytest.approx(4.5)
    assert mapped_path.settled_crossing(time, [1.0 - value for value in glitch], 0.5, False) == pytest.approx(4.5)
    with pytest.raises(RunError, match="ends below 0.5 V"):
        mapped_path.settled_crossing(time, glitch[::-1], 0.5, True)
    with pytest.raises(RunError, match="does not cross 0.5 V"):
        mapped_path.settled_crossing(time, [1.0] * 8, 0.5, True)


def test_figures_need_the_vectors_at_every_stage():
    design, _ = load()
    chosen = {"worst": path_of("av u1/Av u1/Y^ u4/A0^ u4/Yv wv", design)}
    nldm = {"a": 0.0, "u1/A": 0.001, "u1/Y": 0.041, "u4/A0": 0.042, "u4/Y": 0.150, "w": 0.151}
    ccs = dict(nldm, **{"u1/Y": 0.043, "u4/Y": 0.154, "w": 0.155})
    found = {("worst", "dmp_ceff_elmore"): nldm, ("worst", "ccs_ceff"): ccs}
    spice = {"worst": {"w": 160.0}}
    timed = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_1"]
    result = mapped_path.figures(chosen, spice, found, timed)
    print(result)
    assert result["mapped_path_nldm_error_pct"] == pytest.approx(100 * 9.0 / 160.0)
    assert result["mapped_path_ccs_error_pct"] == pytest.approx(100 * 5.0 / 160.0)
    assert result["mapped_path_kind_count"] == 2

    # one stage timed alike by both calculators, or a cell that the trace leaves out
    found[("worst", "ccs_ceff")] = dict(ccs, **{"u4/Y": 0.150, "w": 0.151})
    with pytest.raises(RunError, match="stage u4's delay from the fall input is 0.108000 ns with either calculator"):
        mapped_path.figures(chosen, spice, found, timed)
    found[("worst", "ccs_ceff")] = ccs
    with pytest.raises(RunError, match="not every cell of .*mux2i_1"):
        mapped_path.figures(chosen, spice, found, timed[:1])


# the command line

def test_command_takes_no_cell_and_needs_its_inputs(tmp_path):
    folder = refused_without_library(tmp_path / "project", "mapped-path")

    # a copy without the design is bad input
    shutil.rmtree(folder / "designs")
    done = run_cli(folder, "mapped-path")
    print(done.stderr)
    assert done.returncode == 2 and re.search(r"the design \S+designs/small_alu\.v is missing", done.stderr)
    assert not (folder / "build" / "mapped_path").exists()


# the whole bench on the tiny netlist

def test_bench_on_the_tiny_netlist(monkeypatch, tmp_path, capsys):
    from ucell_droop import mapping
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(mapping, "map_design", lambda *arguments, **options: (CASES / "tiny.v", {"tiny": 4}))
    data, cells = config.load_cells()
    corner = config.load_corners()["tt_025C_1v80"]
    assert mapped_path.main(None, data, cells, corner) == 0
    text = capsys.readouterr().out
    with capsys.disabled():
        print(text)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    assert "worst path: sv u4/Sv u4/Y^ w^" in text
    assert "kinds path: a^ u1/A^ u1/Yv u4/A0v u4/Y^ w^" in text
    assert float(figures["mapped_path_kinds_kind_count"]) == 2
    for name in ("mapped_path_nldm_error_pct", "mapped_path_ccs_error_pct", "mapped_path_kinds_nldm_error_pct",
                 "mapped_path_kinds_ccs_error_pct"):
        assert float(figures[name]) < 10.0
