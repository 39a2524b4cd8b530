"""Mapping a design onto a written library"""

import re
import subprocess
import time
from pathlib import Path

import pytest

from ucell_droop import mapping, store
from ucell_droop.errors import RunError, UsageError

CASES = Path(__file__).parent / "cases" / "mapping"
TINY = CASES / "tiny.lib"
GOOD = CASES / "good.v"
CORNER = "tt_025C_1v80"
MOST_INPUTS = 12

# a fourth cell with two outputs, which ABC warns about when it reads the library
TWO_OUTPUTS = """  cell (tiny_split) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.02"); } cell_fall (scalar) { values ("0.02"); }
        rise_transition (scalar) { values ("0.02"); } fall_transition (scalar) { values ("0.02"); } } }
    pin (Z) { direction : output; function : "A"; }
  }
}
"""


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / GOOD.name
    path.write_text(text.replace(old, new, 1))
    return path


def assert_equivalent(netlist, library):
    """Prove in Yosys that a mapped small_alu computes what designs/small_alu.v computes."""
    script = (f"read_liberty {library}; read_verilog {netlist}; rename small_alu mapped; "
              f"read_verilog {mapping.DESIGN}; proc; miter -equiv -flatten -make_assert small_alu mapped miter; "
              "sat -verify -prove-asserts miter")
    print(f"proving {netlist.name} equal to the design", flush=True)
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]


def input_bits(netlist):
    widths = re.findall(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?\S+;", netlist.read_text(), re.M)
    return sum(abs(int(high) - int(low)) + 1 if high else 1 for high, low in widths)


# netlist check


def test_good_netlist_passes():
    print(f"checking {GOOD.name} against {TINY.name}", flush=True)
    assert mapping.check_netlist(GOOD, TINY) == {"tiny_nand2": 2, "tiny_inv": 1}


def test_foreign_cell_fails(tmp_path):
    # good.v with its inverter swapped for tiny_nor2, a cell that the tiny library lacks
    foreign = tmp_path / "foreign.v"
    text = GOOD.read_text()
    assert text.count("tiny_inv _4_ (") == 1
    foreign.write_text(text.replace("tiny_inv _4_ (", "tiny_nor2 _4_ ("))
    print(f"checking {foreign.name}, which uses tiny_nor2", flush=True)
    with pytest.raises(RunError, match=rf"{re.escape(str(foreign))} line 22: cell tiny_nor2 .*not defined in .*tiny\.lib"):
        mapping.check_netlist(foreign, TINY)


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "absent.v"
    with pytest.raises(RunError, match=rf"netlist {re.escape(str(missing))} is missing"):
        mapping.check_netlist(missing, TINY)


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(RunError, match=rf"library {re.escape(str(missing))} is missing"):
        mapping.check_netlist(GOOD, missing)


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "cut.lib"
    library.write_text(TINY.read_text()[:900])
    with pytest.raises(RunError, match=re.escape(str(library))):
        mapping.check_netlist(GOOD, library)


def test_unreadable_netlist_fails(tmp_path):
    netlist = tmp_path / "binary.v"
    netlist.write_bytes(b"module x;\n\xff\xfe\n")
    with pytest.raises(RunError, match=rf"can't read the netlist {re.escape(str(netlist))}"):
        mapping.check_netlist(netlist, TINY)


@pytest.mark.parametrize("old, new, said", [
    ("    .B(b),\n", "    .C(b),\n", r"line 19: tiny_nand2 has no pin C"),
    ("  assign y = _2_;", "  assign y = _2_ & a;", r"line 31: .* is logic that no library cell carries"),
    ("  tiny_inv _4_ (", "  \\$_NOT_ _4_ (", r"line 22: cell \$_NOT_ .*not defined"),
    ("  wire _2_;", "  wire _2_", r"line 16: can't read 'wire _2_'"),
    ("    .A(_0_),\n", "    A(_0_),\n", r"line 23: can't read 'A\(_0_\),' in an instance of tiny_inv"),
    ("module tiny_top", "modul tiny_top", r"line 3: can't read .* outside a module"),
    ("endmodule\n", "", r"ends inside a module"),
    ("    .Y(_2_)\n  );\n", "    .Y(_2_)\n", r"line 30: can't read 'assign y = _2_;' in an instance of tiny_nand2"),
])
def test_line_that_cannot_be_read_fails(tmp_path, old, new, said):
    netlist = edited(tmp_path, old, new)
    print(f"checking a netlist with {new.strip()!r}", flush=True)
    with pytest.raises(RunError, match=rf"{re.escape(str(netlist))}:? {said}"):
        mapping.check_netlist(netlist, TINY)


# Yosys log


@pytest.mark.parametrize("log", [
    "3. Executing Liberty frontend: tiny.lib\nWarning: cell tiny_split has two outputs.\n",
    "4. Executing ABC pass (technology mapping using ABC).\n"
    "ABC: + read_scl /tmp/yosys1/yosys-liberty-scl-cache-0/yosys_merged.scl \n"
    'ABC: Warning: Detected 1 multi-output cells (for example, "tiny_split").\n',
    "4. Executing ABC pass (technology mapping using ABC).\nABC: + read_lib -w /x/tiny.lib \n"
    "ABC: Warning: Templates are not defined.\n",
    "4. Executing ABC pass (technology mapping using ABC).\n"
    "Warning: ABC: Merged scl conversion failed, using liberty format\n",
    "7. Printing statistics.\nWarning: no area for a cell of /x/tiny.lib\n",
])
def test_library_warning_fails(log):
    print(f"judging {log.splitlines()[-1]!r}", flush=True)
    assert mapping.log_faults(log, "/x/tiny.lib") == [log.splitlines()[-1].strip()]


def test_other_warnings_pass():
    log = ("4. Executing ABC pass (technology mapping using ABC).\nABC: + read_scl /tmp/y/merged.scl \n"
           "ABC: + scorr \nABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
           "5. Executing OPT_CLEAN pass (remove unused cells and wires).\nWarning: wire small_alu.x has no driver.\n")
    assert mapping.log_faults(log, "/x/tiny.lib") == []


def test_errors_come_first():
    log = ("Warning: ABC: Merged scl conversion failed, using liberty format\n"
           "ERROR: ABC script did not complete successfully\nABC: Error: Current library is not available.\n")
    assert mapping.log_faults(log, "/x/tiny.lib") == [
        "ERROR: ABC script did not complete successfully", "ABC: Error: Current library is not available.",
        "Warning: ABC: Merged scl conversion failed, using liberty format"]


# Yosys runs


def test_small_alu_maps_onto_tiny_library(tmp_path):
    print("mapping small_alu onto the tiny library", flush=True)
    netlist, counts = mapping.map_design(TINY, tmp_path)
    print(f"cells used: {dict(counts)}", flush=True)
    assert netlist == tmp_path / "small_alu.v" and netlist.is_file()
    assert set(counts) <= {"tiny_inv", "tiny_buf", "tiny_nand2"} and sum(counts.values()) > 20
    assert (tmp_path / "yosys.log").is_file()
    assert input_bits(netlist) <= MOST_INPUTS
    assert_equivalent(netlist, TINY)


def test_wrong_netlist_is_not_equivalent(tmp_path):
    netlist, _ = mapping.map_design(TINY, tmp_path / "run")
    broken = tmp_path / "broken.v"
    broken.write_text(re.sub(r"\.A\(_\d+_\)", ".A(a[0])", netlist.read_text(), count=1))
    print("rewiring one input pin to a[0]", flush=True)
    with pytest.raises(AssertionError, match="proof did fail"):
        assert_equivalent(broken, TINY)


def test_library_warning_fails_the_run(tmp_path):
    library = tmp_path / "split.lib"
    text = TINY.read_text().rstrip()
    library.write_text(text[:-1] + TWO_OUTPUTS)
    (tmp_path / "run").mkdir()
    stale = tmp_path / "run" / "small_alu.v"
    stale.write_text("left from an earlier run\n")
    print("mapping small_alu onto the tiny library with a two-output cell", flush=True)
    with pytest.raises(RunError, match=r"exit 0\): ABC: Warning: Detected 1 multi-output cells"):
        mapping.map_design(library, tmp_path / "run")
    assert not stale.exists()
    assert not list((tmp_path / "run").glob(".*partial"))


def test_unknown_top_fails(tmp_path):
    with pytest.raises(RunError, match=r"failed \(exit 1\): ERROR: Module `nope' not found"):
        mapping.map_design(TINY, tmp_path, top="nope")
    assert not (tmp_path / "nope.v").exists()


def test_missing_design_or_library_fails(tmp_path):
    with pytest.raises(RunError, match=rf"design {re.escape(str(tmp_path / 'absent.v'))} is missing"):
        mapping.map_design(TINY, tmp_path, design=tmp_path / "absent.v")
    with pytest.raises(RunError, match=rf"library {re.escape(str(tmp_path / 'absent.lib'))} is missing"):
        mapping.map_design(tmp_path / "absent.lib", tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UsageError, match="yosys is not on PATH"):
        mapping.map_design(TINY, tmp_path)


def test_hung_yosys_is_stopped(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "yosys"
    fake.write_text("#!/bin/sh\nexec /bin/sleep 60\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setattr(mapping, "TIMEOUT_S", 1)
    print("mapping with a yosys that never ends", flush=True)
    start = time.monotonic()
    with pytest.raises(RunError, match="did not finish in 1 s"):
        mapping.map_design(TINY, tmp_path / "run")
    assert time.monotonic() - start < 10


# written libraries


def test_sample_library_fails_in_abc(tmp_path):
    """The sample holds nand3_1 and clkinv_8 alone, which ABC can't map with."""
    sample = store.sample_path(CORNER)
    assert sample.is_file(), f"{sample} is missing: run make models"
    print(f"mapping small_alu onto {sample}", flush=True)
    with pytest.raises(RunError, match="ABC: Error: Current library is not available"):
        mapping.map_design(sample, tmp_path)


def test_corner_library_maps(tmp_path):
    library = store.library_path(CORNER)
    assert library.is_file(), f"{library} is missing: run make models"
    print(f"mapping small_alu onto {library}", flush=True)
    netlist, counts = mapping.map_design(library, tmp_path)
    print("cells used: " + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())), flush=True)
    assert counts
    assert input_bits(netlist) <= MOST_INPUTS
    assert_equivalent(netlist, library)
