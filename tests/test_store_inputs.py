"""Bad types in cells.toml, grids.toml and the characterisation store"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from ucell_droop import config, store
from ucell_droop.errors import RunError, UsageError

from project import run_cli

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def characterised(tmp_path_factory, small_original):
    """The small characterised copy of the session, with clkinv_8 modelled."""
    folder = Path(shutil.copytree(small_original, tmp_path_factory.mktemp("inputs") / "project", symlinks=True))
    done = run_cli(folder, "model", "clkinv_8")
    assert done.returncode == 0, done.stderr
    return folder


@pytest.fixture
def project(tmp_path, characterised):
    return Path(shutil.copytree(characterised, tmp_path / "project", symlinks=True))


def manifest_path(folder, cell="clkinv_8"):
    return folder / "build" / "char" / CORNER / f"{cell}.json"


def arrays_path(folder, cell="clkinv_8"):
    return folder / "build" / "char" / CORNER / f"{cell}.npz"


def snapshot(folder):
    """Every file of the copy's build but the run locks, with its bytes."""
    build = folder / "build"
    return {path.relative_to(build): path.read_bytes() for path in sorted(build.rglob("*"))
            if path.is_file() and path.name != ".lock"}


def set_key(path, key, value):
    manifest = json.loads(path.read_text())
    manifest[key] = value
    path.write_text(json.dumps(manifest))


def drop_table(path, key):
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    assert key in arrays
    del arrays[key]
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **arrays)


def without_exclusions():
    """The committed cells.toml with its [[exclude]] entries cut off."""
    return (config.ROOT / "cells.toml").read_text().split("\n[[exclude]]")[0] + "\n"


# cells.toml [[exclude]]

ENTRY = '[[exclude]]\ncell = "mux2i_1"\narc = "S-Y/rise"\nerror = "peak 26.5%"\nreason = "a test"\n'

EXCLUDE_KINDS = {
    "an integer": ("exclude = 3\n", "", "'exclude'"),
    "an array of strings": ('exclude = ["nand3_1"]\n', "", "'exclude'"),
    "a single table": ('exclude = { cell = "mux2i_1", arc = "S-Y/rise", error = "e", reason = "r" }\n', "", "'exclude'"),
    "an array holding a string": ('exclude = [{ cell = "mux2i_1", arc = "*", error = "e", reason = "r" }, "fa_1"]\n', "",
                                  "'exclude'"),
    "a cell that is a list": ("", ENTRY.replace('cell = "mux2i_1"', 'cell = ["mux2i_1"]'), "'cell'"),
    "an arc that is a number": ("", ENTRY.replace('arc = "S-Y/rise"', "arc = 5"), "'arc'"),
    "an error that is a number": ("", ENTRY.replace('error = "peak 26.5%"', "error = 26.5"), "'error'"),
    "a reason that is a table": ("", ENTRY.replace('reason = "a test"', "reason = { why = 1 }"), "'reason'"),
}


@pytest.mark.parametrize("kind", sorted(EXCLUDE_KINDS))
def test_exclude_of_a_bad_type_is_an_input_error(kind, tmp_path):
    head, tail, named = EXCLUDE_KINDS[kind]
    path = tmp_path / "cells.toml"
    path.write_text(head + without_exclusions() + "\n" + tail)
    print(f"cells.toml with {kind}")
    with pytest.raises(UsageError) as raised:
        config.load_cells(path)
    print(raised.value)
    assert "cells.toml" in str(raised.value) and named in str(raised.value)


@pytest.mark.parametrize("head, tail", [("", ""), ("exclude = []\n", ""), ("", ENTRY), ("", ENTRY + "\n" + ENTRY.replace("S-Y/rise", "*"))])
def test_exclude_of_the_right_type_is_read(head, tail, tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(head + without_exclusions() + "\n" + tail)
    data, cells = config.load_cells(path)
    assert len(config.load_exclusions(data, cells, path)) == tail.count("[[exclude]]")


# grids.toml

GRID = "[nand3_1]\nslew_ps = [5, 50, 500]\nload_ff = [0.5, 5, 50]\nlast_load_ff = 50\nmet = true\n"

BAD_GRIDS = {
    "nan slew": ("slew_ps = [5, 50, 500]", "slew_ps = [5, nan, 500]", "slew_ps"),
    "nan first slew": ("slew_ps = [5, 50, 500]", "slew_ps = [nan, 50, 500]", "slew_ps"),
    "inf slew": ("slew_ps = [5, 50, 500]", "slew_ps = [5, 50, inf]", "slew_ps"),
    "text slew": ("slew_ps = [5, 50, 500]", 'slew_ps = [5, "50", 500]', "slew_ps"),
    "slew a number": ("slew_ps = [5, 50, 500]", "slew_ps = 5", "slew_ps"),
    "equal slews": ("slew_ps = [5, 50, 500]", "slew_ps = [5, 50, 50]", "slew_ps"),
    "zero slew": ("slew_ps = [5, 50, 500]", "slew_ps = [0, 50, 500]", "slew_ps"),
    "nan load": ("load_ff = [0.5, 5, 50]", "load_ff = [0.5, nan, 50]", "load_ff"),
    "minus inf load": ("load_ff = [0.5, 5, 50]", "load_ff = [-inf, 5, 50]", "load_ff"),
    "falling loads": ("load_ff = [0.5, 5, 50]", "load_ff = [0.5, 50, 5]", "load_ff"),
    "nan last load": ("last_load_ff = 50", "last_load_ff = nan", "last_load_ff"),
    "inf last load": ("last_load_ff = 50", "last_load_ff = inf", "last_load_ff"),
    "zero last load": ("last_load_ff = 50", "last_load_ff = 0", "last_load_ff"),
    "nan least slew": ("met = true", "met = true\nleast_slew_ps = nan", "least_slew_ps"),
    "inf least delay": ("met = true", "met = true\nleast_delay_ps = inf", "least_delay_ps"),
    "negative least slew": ("met = true", "met = true\nleast_slew_ps = -1.0", "least_slew_ps"),
    "met a number": ("met = true", "met = 1", "met"),
}


@pytest.mark.parametrize("case", sorted(BAD_GRIDS))
def test_bad_grid_value_is_an_input_error(case, tmp_path):
    old, new, key = BAD_GRIDS[case]
    path = tmp_path / "grids.toml"
    path.write_text(GRID.replace(old, new))
    print(f"grids.toml with {case}: {new!r}")
    with pytest.raises(UsageError) as raised:
        config.load_grids(path)
    print(raised.value)
    assert all(name in str(raised.value) for name in ("grids.toml", "nand3_1", key))


@pytest.mark.parametrize("old, new", [("", ""), ("slew_ps = [5,", "slew_ps = [0.001,"), ("last_load_ff = 50", "last_load_ff = 0.001"),
                                      ("met = true", "met = false\nleast_slew_ps = 0\nleast_delay_ps = 0.0"),
                                      ("met = true", "met = true\nleast_slew_ps = 94.7\nleast_delay_ps = 564.9")])
def test_grid_just_inside_is_read(old, new, tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text(GRID.replace(old, new))
    grid = config.load_grids(path)["nand3_1"]
    assert len(grid["slew_ps"]) == 3 and grid["last_load_ff"] > 0 and grid["met"] in (True, False)


def test_committed_grids_are_read():
    assert set(config.load_grids()) >= {"nand3_1", "clkinv_8", "a22oi_2", "mux2i_1", "xnor2_1", "fa_1"}


BAD_INPUT = {
    "nan grid slew": ("grids.toml", "slew_ps = [10, 100]", "slew_ps = [10, nan, 100]", ("grids.toml", "nand3_1", "slew_ps")),
    "inf last load": ("grids.toml", "last_load_ff = 10", "last_load_ff = inf", ("grids.toml", "nand3_1", "last_load_ff")),
    "exclude an integer": ("cells.toml", "[library]", "exclude = 3\n\n[library]", ("cells.toml", "'exclude'")),
    "exclude a list of names": ("cells.toml", "[library]", 'exclude = ["nand3_1"]\n\n[library]', ("cells.toml", "'exclude'")),
}


@pytest.mark.parametrize("command", [["measure"], ["simulate", "nand3_1", "-j", "2"]])
@pytest.mark.parametrize("case", sorted(BAD_INPUT))
def test_bad_input_exits_2_and_keeps_the_build(project, case, command):
    name, old, new, named = BAD_INPUT[case]
    path = project / name
    text = path.read_text()
    if name == "cells.toml":
        text = text.split("\n[[exclude]]")[0] + "\n"
    assert old in text
    path.write_text(text.replace(old, new, 1))
    before = snapshot(project)
    done = run_cli(project, *command)
    print(done.stderr)
    assert done.returncode == 2
    assert all(part in done.stderr for part in named) and "Traceback" not in done.stderr
    assert snapshot(project) == before


# manifests and char tables

BAD_MANIFESTS = {
    "patterns a number": ("patterns", 5),
    "patterns without outputs": ("patterns", [{"key": "A", "pin": "A", "sides": {}}]),
    "excluded arcs null": ("excluded_arcs", None),
    "pin capacitance empty": ("pin_capacitance_ff", {}),
    "pin capacitance text": ("pin_capacitance_ff", {"A": {"rise": "x", "fall": 1.0}}),
    "supply capacitance text": ("supply_cap_ff", "x"),
    "supply capacitance one short": ("supply_cap_ff", [1.0]),
    "supply capacitance nan": ("supply_cap_ff", [1.0, float("nan")]),
    "states a table": ("states", {"A": 0}),
    "vdd text": ("vdd", "1.8"),
}


@pytest.mark.parametrize("command", [["liberty"], ["model", "clkinv_8"]])
@pytest.mark.parametrize("case", sorted(BAD_MANIFESTS))
def test_bad_manifest_exits_1_naming_the_file_and_key(project, case, command):
    key, value = BAD_MANIFESTS[case]
    set_key(manifest_path(project), key, value)
    done = run_cli(project, *command)
    print(done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert str(manifest_path(project)) in done.stderr and f"'{key}'" in done.stderr
    assert "run 'ucell-droop models'" in done.stderr


# each table with a command that reads it
REMOVED_TABLES = [("A|Y|rise|delay_ps", ["liberty"]), ("A|Y|fall|energy_fj", ["liberty"]),
                  ("A|Y|rise|ccs_time_ps", ["liberty"]), ("A|Y|fall|receiver2_ff", ["liberty"]),
                  ("A|Y|rise|delay_ps", ["model", "clkinv_8"]), ("A|Y|fall|span_ps", ["model", "clkinv_8"]),
                  ("A|Y|fall|i_vgnd_ua", ["model", "clkinv_8"])]


@pytest.mark.parametrize("key, command", REMOVED_TABLES)
def test_removed_table_exits_1_naming_the_file_and_key(project, key, command):
    drop_table(arrays_path(project), key)
    done = run_cli(project, *command)
    print(done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert str(arrays_path(project)) in done.stderr and key in done.stderr
    assert "run 'ucell-droop models'" in done.stderr


def ran_a_ring(folder, done):
    return "ngspice ring" in done.stdout or any((folder / "build").rglob("ring.raw"))


@pytest.mark.parametrize("command", ["rings", "playback"])
@pytest.mark.parametrize("key", ["A|Y|rise|chain_delay_ps", "A|Y|fall|chain_i_vgnd_ua"])
def test_removed_chain_table_fails_before_any_ring(project, key, command):
    drop_table(arrays_path(project), key)
    done = run_cli(project, command, "clkinv_8")
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert str(arrays_path(project)) in done.stderr and key in done.stderr
    assert "run 'ucell-droop models'" in done.stderr
    assert not ran_a_ring(project, done)


def test_bad_supply_capacitance_fails_before_any_ring(project):
    set_key(manifest_path(project), "supply_cap_ff", "x")
    done = run_cli(project, "rings", "clkinv_8")
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert str(manifest_path(project)) in done.stderr and "'supply_cap_ff'" in done.stderr
    assert not ran_a_ring(project, done)


@pytest.fixture
def char_copy(characterised, tmp_path):
    """A build folder of the characterised copy's store alone."""
    build = tmp_path / "build"
    shutil.copytree(characterised / "build" / "char", build / "char")
    return build


def test_manifest_just_inside_is_read(char_copy):
    path = manifest_path(char_copy.parent)
    manifest = json.loads(path.read_text())

    # what measure wrote is read, and so is a supply capacitance of exactly one value a state
    for cell in ("nand3_1", "clkinv_8"):
        store.load_char(cell, CORNER, char_copy)
    assert len(manifest["supply_cap_ff"]) == len(manifest["states"]) == 2
    set_key(path, "supply_cap_ff", [0.0, 1e300])
    set_key(path, "excluded_arcs", [])
    set_key(path, "pin_capacitance_ff", manifest["pin_capacitance_ff"] | {"B": "not an input"})
    store.load_char("clkinv_8", CORNER, char_copy)


@pytest.mark.parametrize("count", [1, 3])
def test_supply_capacitance_of_another_count_is_refused(char_copy, count):
    path = manifest_path(char_copy.parent)
    set_key(path, "supply_cap_ff", [1.0] * count)
    with pytest.raises(RunError, match="'supply_cap_ff' is not a finite number for each input state"):
        store.load_char("clkinv_8", CORNER, char_copy)


def test_missing_table_names_the_file_at_every_supply(characterised):
    build = characterised / "build"
    _, arrays = store.load_char("nand3_1", CORNER, build)
    path = str(arrays_path(characterised, "nand3_1"))
    for tables in (arrays, store.at_supply(arrays, 1.8)):
        assert tables["A:B&C|Y|rise|delay_ps"].shape[-1] == 2
        assert "A:B&C|Y|rise|nothing" not in tables and tables.get("A:B&C|Y|rise|nothing") is None
        with pytest.raises(RunError) as raised:
            tables["A:B&C|Y|rise|nothing"]
        assert path in str(raised.value) and "A:B&C|Y|rise|nothing" in str(raised.value)
