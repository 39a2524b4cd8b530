"""Liberty subsets, the kit's place among the commands, and what a failed stage leaves"""

import os

import pytest

from ucell_droop import liberty_reader

from project import copy_project, interrupt, run_cli

CORNER = "tt_025C_1v80"


def library(folder):
    return folder / "build" / "lib" / CORNER / f"ucell_{CORNER}.lib"


def sample(folder):
    return folder / "build" / "lib" / CORNER / "sample" / f"ucell_{CORNER}.lib"


def libraries(folder):
    return {path: path.read_bytes() for path in (library(folder), sample(folder))}


# --output


@pytest.mark.parametrize("output", [f"build/lib/{CORNER}/ucell_{CORNER}.lib", f"build/lib/{CORNER}/sample/ucell_{CORNER}.lib",
                                    f"build/lib/{CORNER}/../{CORNER}/ucell_{CORNER}.lib"])
def test_output_onto_the_build_library_is_refused(small, output):
    before = libraries(small)
    done = run_cli(small, "liberty", "nand3_1", "--output", output)
    print(done.stderr)
    assert done.returncode == 2 and "Traceback" not in done.stderr
    assert f"--output names {output}, which is the build's own library" in done.stderr
    assert libraries(small) == before


def test_output_through_a_link_onto_the_build_library_is_refused(small):
    before = libraries(small)
    (small / "link.lib").symlink_to(library(small))
    done = run_cli(small, "liberty", "nand3_1", "--output", "link.lib")
    print(done.stderr)
    assert done.returncode == 2 and "which is the build's own library" in done.stderr
    assert libraries(small) == before


@pytest.mark.parametrize("output, named", [("afile/x.lib", "afile is not a folder"),
                                           ("afile/deeper/x.lib", "afile is not a folder"),
                                           ("/proc/ucell_x.lib", "--output /proc/ucell_x.lib can't be written")])
def test_output_to_a_path_that_cannot_hold_a_file_exits_2_naming_it(small, output, named):
    (small / "afile").write_text("a file\n")
    before = libraries(small)
    done = run_cli(small, "liberty", "nand3_1", "--output", output)
    print(done.stderr)
    assert done.returncode == 2 and "Traceback" not in done.stderr
    assert named in done.stderr
    assert (small / "afile").read_text() == "a file\n" and libraries(small) == before


def test_output_into_a_new_folder_makes_it(small):
    done = run_cli(small, "liberty", "nand3_1", "--output", "subsets/new/nand3_1.lib")
    assert done.returncode == 0, done.stderr
    assert list(liberty_reader.read_tables(small / "subsets" / "new" / "nand3_1.lib")) == ["sky130_fd_sc_hd__nand3_1"]


def test_output_through_a_link_writes_its_target(small):
    target = small / "kept" / "nand3_1.lib"
    target.parent.mkdir()
    target.write_text("old\n")
    (small / "link.lib").symlink_to(target)
    done = run_cli(small, "liberty", "nand3_1", "--output", "link.lib")
    assert done.returncode == 0, done.stderr
    assert (small / "link.lib").is_symlink() and (small / "link.lib").resolve() == target
    assert list(liberty_reader.read_tables(target)) == ["sky130_fd_sc_hd__nand3_1"]


EXCLUDE_WHOLE = '\n[[exclude]]\ncell = "clkinv_8"\narc = "*"\nerror = "a test"\nreason = "a test"\n'


@pytest.mark.parametrize("cells", [["clkinv_8"], ["nand3_1", "clkinv_8"], ["clkinv_8", "nand3_1"]])
def test_output_of_a_cell_left_out_whole_exits_2_naming_it(small, cells):
    with open(small / "cells.toml", "a") as handle:
        handle.write(EXCLUDE_WHOLE)
    notes = small / "notes.lib"
    notes.write_text("the user's own notes\n")
    done = run_cli(small, "liberty", *cells, "--output", "notes.lib")
    print(done.stderr)
    assert done.returncode == 2 and "Traceback" not in done.stderr
    assert "clkinv_8 is left out of the library whole" in done.stderr
    assert notes.read_text() == "the user's own notes\n"


# the kit


def edit_kit(folder, name):
    path = folder / "cells.toml"
    path.write_text(path.read_text().replace('kit = "sky130A"', f'kit = "{name}"', 1))


def test_liberty_and_model_read_only_the_build(small):
    """liberty and model read build/char alone, so they run without the kit, as the README's table says."""
    edit_kit(small, "nokit")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    for command in (["liberty"], ["model", "clkinv_8"]):
        done = run_cli(small, *command, env=environment)
        print(done.stderr)
        assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("arguments", [["unseen", "clkinv_8"], ["playback", "clkinv_8"], ["grid", "clkinv_8"]])
@pytest.mark.parametrize("kit", ["nokit", "unset"])
def test_commands_that_read_the_kit_refuse_a_missing_one(small, arguments, kit):
    environment = dict(os.environ)
    if kit == "unset":
        environment.pop("PDK_ROOT")
        named = "PDK_ROOT"
    else:
        edit_kit(small, kit)
        named = "nokit"
    before = libraries(small)
    done = run_cli(small, *arguments, env=environment)
    print(done.stderr)
    assert done.returncode == 2 and named in done.stderr and "Traceback" not in done.stderr
    assert not (small / "build" / "unseen").exists() and not (small / "build" / "playback").exists()
    assert libraries(small) == before


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_file_naming_a_folder_says_so(small, variable):
    (small / "a_folder").mkdir()
    done = run_cli(small, "unseen", "clkinv_8", env=dict(os.environ, **{variable: str(small / "a_folder")}))
    print(done.stderr)
    assert done.returncode == 2
    assert f"{variable} names {small / 'a_folder'}, which is a folder" in done.stderr


# a failed or interrupted stage


def test_failed_measure_removes_the_sample_library_too(small):
    raw = sorted((small / "build" / "raw" / CORNER / "clkinv_8").glob("*.raw"))
    raw[0].write_bytes(b"")
    done = run_cli(small, "measure", "clkinv_8")
    print(done.stderr)
    assert done.returncode == 1
    assert not library(small).exists() and not sample(small).exists()


def test_interrupted_simulate_removes_the_sample_library_too(tmp_path, netlists):
    folder = copy_project(tmp_path / "project", netlists)
    for path in (library(folder), sample(folder)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library {}\n")
    code, _ = interrupt(folder, "simulate", "clkinv_8", "-j", "2")
    assert code == 130
    assert not library(folder).exists() and not sample(folder).exists()
