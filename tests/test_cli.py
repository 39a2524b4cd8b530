"""The command line on copies of the project: set-up, reruns, two runs, bad input and stale outputs"""

import io
import json
import os
import re
import subprocess

import pytest

from ucell_droop import cli, config, liberty_reader, simulate, store
from ucell_droop.errors import UsageError

from project import SMALL_GRIDS, copy_project, run_cli, start_cli

CORNER = "tt_025C_1v80"


def library(folder):
    return folder / "build" / "lib" / CORNER / f"ucell_{CORNER}.lib"


def char_store(folder, cell):
    return folder / "build" / "char" / CORNER / f"{cell}.npz"


def raw_files(folder, cell):
    return sorted((folder / "build" / "raw" / CORNER / cell).glob("*.raw"))


# set-up


def test_make_builds_its_own_environment(tmp_path):
    folder = copy_project(tmp_path / "project")
    for target, tool in (("models", "ucell-droop models"), ("check", "python -m pytest")):
        done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PATH="/usr/local/bin:/usr/bin:/bin"))
        assert done.returncode == 0, done.stderr
        lines = done.stdout.splitlines()
        print(f"make -n {target}:\n  " + "\n  ".join(lines))
        assert any("-m venv .venv" in line for line in lines)
        assert any(re.search(r"-m pip install .*-e \"\.\[test\]\"", line) for line in lines)
        assert any(line.startswith(f".venv/bin/{tool}") for line in lines)


# reruns


def test_corrupt_stored_result_is_simulated_again(small):
    victim = next(path for path in raw_files(small, "clkinv_8") if b"pattern transient" in path.read_bytes()[:100])
    victim.write_bytes(b"")

    done = run_cli(small, "simulate", "clkinv_8")
    assert done.returncode == 0, done.stderr
    assert "stored result rejected" in done.stderr and victim.name in done.stderr
    assert re.search(r"clkinv_8 +transients +1/1 run", done.stderr), done.stderr
    assert victim.stat().st_size > 0

    done = run_cli(small, "measure", "clkinv_8")
    assert done.returncode == 0, done.stderr


def test_pdk_root_spelling_keeps_the_cache(small):
    for spelling in (os.environ["PDK_ROOT"] + "/", os.environ["PDK_ROOT"] + "/./"):
        done = run_cli(small, "simulate", env=dict(os.environ, PDK_ROOT=spelling))
        assert done.returncode == 0, done.stderr
        # each cell's transients, both reference drivers' and the cell's pin loads
        assert re.findall(r"(\d+)/\d+ run", done.stderr) == ["0"] * 8, done.stderr


def test_store_key_ignores_pdk_root_spelling(monkeypatch, tmp_path):
    cell = config.get_cell("clkinv_8")
    corner = config.load_corners()[CORNER]
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell.full_name} A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(simulate.kit, "netlist_path", lambda cell: netlist)
    run = simulate.Run("A", "Y", 50.0, 5.0, 30.0, 1.8)
    keys = set()
    for spelling in (os.environ["PDK_ROOT"], os.environ["PDK_ROOT"] + "/", os.environ["PDK_ROOT"] + "//./"):
        monkeypatch.setenv("PDK_ROOT", spelling)
        keys.add(simulate.Store(cell, corner, tmp_path).arc_key(run))
    assert len(keys) == 1


# two runs


def test_second_run_in_one_clone_is_refused(tmp_path, netlists):
    folder = copy_project(tmp_path / "project", netlists)

    # keep the first two loads of clkinv_8, about 130 transients over the five supplies
    grid = config.load_grids()["clkinv_8"]
    (folder / "grids.toml").write_text(f"[clkinv_8]\nslew_ps = {grid['slew_ps']}\nload_ff = {grid['load_ff'][:2]}\n"
                                       f"last_load_ff = {grid['last_load_ff']}\nmet = true\n\n"
                                       + SMALL_GRIDS[SMALL_GRIDS.index("[nand2_1]"):])
    first = start_cli(folder, "simulate", "clkinv_8", "-j", "2")
    try:
        # wait until the first run has started its transients
        for _ in range(200):
            line = first.stderr.readline()
            assert line, "the first run ended before it simulated"
            if "transients" in line:
                break
        second = run_cli(folder, "simulate", "clkinv_8")
        print(second.stderr)
        assert second.returncode == 2
        assert "another ucell-droop run" in second.stderr
    finally:
        output, errors = first.communicate(timeout=600)
    assert first.returncode == 0, errors
    assert "failed" not in output + errors


def test_lock_refuses_a_second_holder(tmp_path):
    with store.lock(tmp_path):
        with pytest.raises(UsageError, match=f"process {os.getpid()}"):
            with store.lock(tmp_path):
                pass
    with store.lock(tmp_path):
        pass


# partial library


def test_liberty_keeps_every_characterised_cell(small):
    before = library(small).read_bytes()
    assert len(liberty_reader.read_tables(library(small))) == 2

    done = run_cli(small, "liberty", "nand3_1")
    assert done.returncode == 2
    assert "--output" in done.stderr
    assert library(small).read_bytes() == before

    # write the subset to a file of its own
    done = run_cli(small, "liberty", "nand3_1", "--output", "nand3_1.lib")
    assert done.returncode == 0, done.stderr
    assert list(liberty_reader.read_tables(small / "nand3_1.lib")) == ["sky130_fd_sc_hd__nand3_1"]
    assert library(small).read_bytes() == before


# bad input


def append(folder, name, text):
    with open(folder / name, "a") as handle:
        handle.write(text)


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def uncharacterise(folder, cell):
    """The copy's cells.toml without cell among the characterised ones."""
    path = folder / "cells.toml"
    text = path.read_text()
    line = re.search(r"(?m)^characterised = .*$", text)[0]
    assert f'"{cell}"' in line
    path.write_text(text.replace(line, line.replace(f', "{cell}"', "").replace(f'"{cell}", ', "")))


def drop_grid(folder, cell):
    """The copy's grids.toml without the cell's grid."""
    path = folder / "grids.toml"
    text = path.read_text()
    start = text.index(f"[{cell}]\n")
    end = text.find("\n[", start + 1)
    path.write_text(text[:start] + (text[end + 1:] if end >= 0 else ""))


EXCLUDE = '\n[[exclude]]\ncell = "{cell}"\narc = "{arc}"\nerror = "unseen slew 7.1% against 5%"\nreason = "a test"\n'

BAD_INPUT = {
    "kit": (lambda folder: edit(folder, "cells.toml", 'kit = "sky130A"', 'kit = "nokit"'), ["extract", "clkinv_8"], "nokit"),
    "exclude cell": (lambda folder: append(folder, "cells.toml", EXCLUDE.format(cell="nand9_1", arc="*")),
                     ["measure"], "nand9_1"),
    "exclude arc": (lambda folder: append(folder, "cells.toml", EXCLUDE.format(cell="nand3_1", arc="D-Y/fall")),
                    ["measure"], "D-Y/fall"),
    "patterns": (lambda folder: edit(folder, "cells.toml", "patterns = 3\n", ""), ["measure"], "'patterns'"),
    "grids toml": (lambda folder: (folder / "grids.toml").write_text("[nand3_1\nslew_ps = [5]\n"), ["simulate"], "grids.toml"),
    "no grid": (lambda folder: drop_grid(folder, "fa_1"), ["unseen", "fa_1"], "fa_1"),
    "jobs": (lambda folder: None, ["simulate", "-j", "-3"], "-3"),
    "corner": (lambda folder: None, ["models", "--corner", "tt_025C_1v8"], "tt_025C_1v8"),
    # the kit is named before the netlists that extract would write
    "kit before netlists": (lambda folder: edit(folder, "cells.toml", 'kit = "sky130A"', 'kit = "nokit"'),
                            ["simulate", "nand3_1"], "the kit nokit is not installed"),
    "rings of a cell not in cells.toml": (lambda folder: None, ["rings", "nand3"], "cell nand3 is not in cells.toml"),
    "findings of a cell not in cells.toml": (lambda folder: None, ["findings", "nand3"], "cell nand3 is not in cells.toml"),
    "findings without the kit": (lambda folder: edit(folder, "cells.toml", 'kit = "sky130A"', 'kit = "nokit"'),
                                 ["findings", "nand3_1"], "nokit"),
    "findings of a cell not characterised": (lambda folder: uncharacterise(folder, "fa_1"), ["findings", "fa_1"],
                                             "fa_1 is not characterised"),
    "ring-spice of a cell not characterised": (lambda folder: uncharacterise(folder, "fa_1"), ["ring-spice", "fa_1"],
                                               "fa_1 is not characterised"),
    "liberty of a cell not characterised": (lambda folder: uncharacterise(folder, "fa_1"), ["liberty", "fa_1", "--output", "a.lib"],
                                            "fa_1 is not characterised"),
    "liberty to a folder": (lambda folder: (folder / "libs").mkdir(), ["liberty", "nand3_1", "--output", "libs"],
                            "--output names libs, which is a folder"),
    "misspelt rail key": (lambda folder: (folder / "mine.toml").write_text(
        "[[strap]]\nat_um = -10.0\nresistence_ohm = 5.0\n"), ["ring-spice", "nand3_1", "--rail", "mine.toml"],
        "rail case mine, strap 1: unknown key resistence_ohm"),
    "nan rail resistance": (lambda folder: (folder / "mine.toml").write_text(
        "[[strap]]\nat_um = -10.0\nresistance_ohm = nan\n"), ["ring-spice", "clkinv_8", "--rail", "mine.toml"],
        "resistance_ohm must be a finite positive number, not nan"),
    "ring stages even": (lambda folder: None, ["rings", "clkinv_8", "--stages", "4"], "--stages 4"),
    "ring stages one": (lambda folder: None, ["rings", "clkinv_8", "--stages", "1"], "--stages 1"),
    "ring stages past the most": (lambda folder: None, ["rings", "clkinv_8", "--stages", "1003"], "--stages 1003"),
    "ring supply below the sweep": (lambda folder: None, ["rings", "clkinv_8", "--vdd", "1.49"], "--vdd 1.49"),
    "ring supply above the sweep": (lambda folder: None, ["rings", "clkinv_8", "--vdd", "1.91"], "--vdd 1.91"),
    "ring supply garbled": (lambda folder: None, ["rings", "clkinv_8", "--vdd", "nan"], "'nan' is not a supply"),
    "ring rail key": (lambda folder: (folder / "mine.toml").write_text("[[strap]]\nat_um = -10.0\nresistence_ohm = 5.0\n"),
                      ["rings", "nand3_1", "--rail", "mine.toml"], "unknown key resistence_ohm"),
    "rail strap a number": (lambda folder: (folder / "mine.toml").write_text("strap = 5\n"),
                            ["ring-spice", "clkinv_8", "--rail", "mine.toml"], "strap must be a list"),
}


@pytest.mark.parametrize("case", sorted(BAD_INPUT))
def test_bad_input_exits_2_naming_it(case, tmp_path):
    folder = copy_project(tmp_path / "project")
    change, arguments, named = BAD_INPUT[case]
    change(folder)
    done = run_cli(folder, *arguments)
    print(done.stderr)
    assert done.returncode == 2
    assert named in done.stderr
    assert "Traceback" not in done.stderr

    # nothing was started
    assert not (folder / "build" / "extracted").exists() and not (folder / "build" / "raw").exists()


@pytest.mark.parametrize("command", ["unseen", "playback", "rings"])
def test_signoff_dir_naming_a_file_exits_2(command, tmp_path):
    folder = copy_project(tmp_path / "project")
    (folder / "a_file").write_text("not a folder\n")
    done = run_cli(folder, command, "clkinv_8", env=dict(os.environ, SIGNOFF_DIR=str(folder / "a_file")))
    print(done.stderr)
    assert done.returncode == 2
    assert f"SIGNOFF_DIR names {folder / 'a_file'}, which is not a folder" in done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("tool, arguments", [("signoff", ["extract", "clkinv_8"]), ("ngspice", ["unseen", "clkinv_8"]),
                                             ("ngspice", ["simulate", "clkinv_8"])])
def test_missing_tool_exits_2_naming_it(tool, arguments, tmp_path):
    folder = copy_project(tmp_path / "project")
    done = run_cli(folder, *arguments, env=dict(os.environ, PATH=str(tmp_path / "empty")))
    print(done.stderr)
    assert done.returncode == 2
    assert f"{tool} is not on PATH" in done.stderr
    assert "Traceback" not in done.stderr


# stale outputs


def test_failed_measure_leaves_nothing_looking_current(small):
    raw_files(small, "clkinv_8")[0].write_bytes(b"")
    done = run_cli(small, "measure")
    print(done.stderr)
    assert done.returncode == 1
    assert not char_store(small, "clkinv_8").exists()
    assert not library(small).exists()

    # the cell measured before it keeps its own store
    assert char_store(small, "nand3_1").exists()


def test_input_error_in_a_stage_keeps_the_build(small):
    before = {path: path.read_bytes() for path in (char_store(small, "nand3_1"), library(small))}
    edit(small, "cells.toml", 'kit = "sky130A"', 'kit = "nokit"')
    for command in ("simulate", "measure"):
        done = run_cli(small, command, "nand3_1")
        print(done.stderr)
        assert done.returncode == 2 and "nokit" in done.stderr
        assert all(path.read_bytes() == text for path, text in before.items())


def test_failed_liberty_output_keeps_the_named_file(small):
    notes = small / "notes.lib"
    notes.write_text("the user's own notes\n")
    char_store(small, "clkinv_8").write_bytes(b"garbled")
    for arguments, code in ((["fa_1"], 2), (["clkinv_8"], 1)):
        done = run_cli(small, "liberty", *arguments, "--output", "notes.lib")
        print(done.stderr)
        assert done.returncode == code and "Traceback" not in done.stderr
        assert notes.read_text() == "the user's own notes\n"


CORRUPT = {
    "char cut short": (lambda folder: cut(char_store(folder, "clkinv_8"), 2000), "clkinv_8.npz"),
    "char garbled": (lambda folder: garble(char_store(folder, "clkinv_8")), "clkinv_8.npz"),
    "manifest without pin capacitance": (lambda folder: drop_key(char_store(folder, "clkinv_8").with_suffix(".json"),
                                                                 "pin_capacitance_ff"), "clkinv_8.json"),
}


def cut(path, size):
    path.write_bytes(path.read_bytes()[:size])


def garble(path):
    """Overwrite bytes inside the first stored array's compressed data, keeping the zip's headers."""
    data = bytearray(path.read_bytes())
    data[200:400] = bytes(range(200))
    path.write_bytes(bytes(data))


def drop_key(path, key):
    manifest = json.loads(path.read_text())
    del manifest[key]
    path.write_text(json.dumps(manifest))


@pytest.mark.parametrize("case", sorted(CORRUPT))
@pytest.mark.parametrize("command", ["liberty", "model", "playback"])
def test_corrupt_store_exits_1_naming_the_file(small, case, command):
    if command == "playback":
        assert run_cli(small, "model", "clkinv_8").returncode == 0
    change, named = CORRUPT[case]
    change(small)
    done = run_cli(small, command, *(["clkinv_8"] if command != "liberty" else []))
    print(done.stderr)
    assert done.returncode == 1
    assert named in done.stderr and "run 'ucell-droop models'" in done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("damage", ["cut", "garbled"])
def test_corrupt_model_exits_1_naming_it(small, damage):
    assert run_cli(small, "model", "clkinv_8").returncode == 0
    path = small / "build" / "model" / CORNER / "clkinv_8.npz"
    cut(path, path.stat().st_size // 2) if damage == "cut" else garble(path)
    done = run_cli(small, "playback", "clkinv_8")
    print(done.stderr)
    assert done.returncode == 1
    assert "clkinv_8.npz" in done.stderr and "run 'ucell-droop models'" in done.stderr
    assert "Traceback" not in done.stderr


def test_failed_liberty_leaves_no_library(small):
    sample = small / "build" / "lib" / CORNER / "sample" / f"ucell_{CORNER}.lib"
    assert sample.exists()
    char_store(small, "clkinv_8").write_bytes(b"garbled")
    done = run_cli(small, "liberty")
    print(done.stderr)
    assert done.returncode == 1
    assert not library(small).exists() and not sample.exists()



# progress and help


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_off_a_terminal_prints_every_tenth():
    cell = config.get_cell("nand3_1")
    stream = io.StringIO()
    progress = simulate.Progress("transients", cell, 40, 3, stream)
    for _ in range(40):
        progress.advance(1)
    progress.close()
    counts = [int(number) for number in re.findall(r"(\d+)/40 run, 3 cached", stream.getvalue())]
    assert counts == [0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40]


def test_progress_with_nothing_to_run_prints_once():
    stream = io.StringIO()
    simulate.Progress("transients", config.get_cell("nand3_1"), 0, 12, stream).close()
    assert stream.getvalue().count("\n") == 1 and "0/0 run, 12 cached" in stream.getvalue()


def test_progress_on_a_terminal_draws_a_bar():
    stream = Terminal()
    progress = simulate.Progress("transients", config.get_cell("nand3_1"), 4, 0, stream)
    progress.advance(2)
    progress.close()
    text = stream.getvalue()
    assert "\r" in text and "[" + "#" * 15 + "." * 15 + "]" in text and text.endswith("]\n")


def test_help_names_pdk_root_corners_and_jobs_where_they_act(capsys):
    assert cli.main(["--help"]) == 0
    assert "PDK_ROOT" in capsys.readouterr().out
    for command in ("extract", "grid", "simulate", "measure", "model", "liberty", "models", "unseen", "ring-spice",
                    "playback", "rings", "ccs-path", "stage-study", "findings"):
        assert cli.main([command, "--help"]) == 0
        text = " ".join(capsys.readouterr().out.split())
        assert ("{tt_025C_1v80}" in text and "(default: tt_025C_1v80)" in text) == (command != "extract"), command
        assert ("--jobs" in text) == (command in ("grid", "simulate", "models", "findings")), command
