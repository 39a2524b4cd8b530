"""Characterisation store and build folder"""

import fcntl
import json
import os
import zipfile
import zlib
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .config import BUILD
from .errors import RunError, UsageError
from .measure import TIME_BASE


def table_key(pattern_key, output, edge, quantity):
    """The name of one stored table: pattern, timed output ('' when quiet), related pin's edge, quantity."""
    return f"{pattern_key}|{output}|{edge}|{quantity}"


def supply_index(supplies, vdd):
    """The index of a supply on the store's supply axis; a supply that was not swept is an error."""
    found = np.flatnonzero(np.isclose(np.asarray(supplies, float), vdd, rtol=0, atol=1e-9))
    if not len(found):
        raise RunError(f"the store has no runs at {vdd:g} V (it holds {', '.join(f'{v:g}' for v in supplies)} V)")
    return int(found[0])


def at_supply(arrays, vdd):
    """The store's tables at one supply, each without its supply axis, as the Liberty writer reads them."""
    index = supply_index(arrays["supply_v"], vdd)
    found = {name: values if name in ("supply_v", "slew_ps", "load_ff", "leakage_nw") else values[index]
             for name, values in arrays.items()}
    return Tables(arrays.path, found) if isinstance(arrays, Tables) else found


def char_folder(corner_name, build=None):
    return Path(build or BUILD) / "char" / corner_name


def library_path(corner_name, build=None):
    return Path(build or BUILD) / "lib" / corner_name / f"ucell_{corner_name}.lib"


def sample_path(corner_name, build=None):
    """The library of the sample's cells alone, which doc/samples/ keeps."""
    return Path(build or BUILD) / "lib" / corner_name / "sample" / f"ucell_{corner_name}.lib"


def write_atomic(path, writer):
    """Write through a temporary name and rename, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.partial")
    try:
        writer(temporary)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def save_char(cell, corner, manifest, arrays, build=None):
    folder = char_folder(corner.name, build)

    def write_arrays(temporary):
        with open(temporary, "wb") as handle:
            np.savez_compressed(handle, **arrays)

    # arrays first, so that a manifest is never newer than what it describes
    write_atomic(folder / f"{cell.name}.npz", write_arrays)
    write_atomic(folder / f"{cell.name}.json", lambda temporary: temporary.write_text(json.dumps(manifest, indent=1) + "\n"))


# what measure writes into every manifest and array file, which a reader may take as there
MANIFEST_KEYS = ("cell", "full_name", "corner", "process", "vdd", "supplies_v", "temp", "area_um2", "inputs",
                 "outputs", "function", "patterns", "quiet", "states", "pin_capacitance_ff", "reference_point",
                 "recorded_failures", "supply_cap_ff", "excluded_arcs", "transients", "sub_grid", "open", "time_base")
ARRAY_KEYS = ("supply_v", "slew_ps", "load_ff", "leakage_nw")
UNREADABLE = (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error)


def _number(value):
    return isinstance(value, int) and not isinstance(value, bool) or isinstance(value, float) and bool(np.isfinite(value))


def _numbers(value, count=None):
    return (isinstance(value, list) and bool(value) and all(_number(item) for item in value)
            and count in (None, len(value)))


def _name(value):
    return isinstance(value, str) and bool(value.strip())


def _strings(value, named=False):
    return isinstance(value, list) and all(_name(item) if named else isinstance(item, str) for item in value)


def _indices(value):
    return isinstance(value, list) and all(isinstance(item, int) and not isinstance(item, bool) and item >= 0
                                           for item in value)


def _edges(value):
    """A rise and a fall figure."""
    return isinstance(value, dict) and _number(value.get("rise")) and _number(value.get("fall"))


def _levels(value, pins):
    """An assignment {pin: 0 or 1} of some of the pins."""
    return isinstance(value, dict) and all(pin in pins and level in (0, 1) for pin, level in value.items())


def _pattern(entry, manifest, switching):
    """A pattern as measure writes it: key, related pin, side levels and, when it switches, {output: sense}."""
    if not isinstance(entry, dict) or not _name(entry.get("key")) or entry.get("pin") not in manifest["inputs"]:
        return False
    outputs = entry.get("outputs")
    return _levels(entry.get("sides"), manifest["inputs"]) and (not switching or (
        isinstance(outputs, dict) and bool(outputs)
        and all(output in manifest["outputs"] and sense in (1, -1) for output, sense in outputs.items())))


# each manifest key, what it must be and its check, which may rely on the keys above it
MANIFEST_SHAPES = (
    ("cell", "a name", lambda manifest: _name(manifest["cell"])),
    ("full_name", "a name", lambda manifest: _name(manifest["full_name"])),
    ("corner", "a name", lambda manifest: _name(manifest["corner"])),
    ("process", "a name", lambda manifest: _name(manifest["process"])),
    ("vdd", "a finite number", lambda manifest: _number(manifest["vdd"])),
    ("supplies_v", "a list of finite numbers", lambda manifest: _numbers(manifest["supplies_v"])),
    ("temp", "a finite number", lambda manifest: _number(manifest["temp"])),
    ("area_um2", "a finite number", lambda manifest: _number(manifest["area_um2"])),
    ("inputs", "a list of pin names", lambda manifest: _strings(manifest["inputs"], True) and bool(manifest["inputs"])),
    ("outputs", "a list of pin names", lambda manifest: _strings(manifest["outputs"], True) and bool(manifest["outputs"])),
    ("function", "an expression for every output", lambda manifest: isinstance(manifest["function"], dict)
     and all(isinstance(manifest["function"].get(output), str) for output in manifest["outputs"])),
    ("patterns", "a list of patterns, each with key, pin, sides and outputs", lambda manifest:
     isinstance(manifest["patterns"], list) and all(_pattern(entry, manifest, True) for entry in manifest["patterns"])),
    ("quiet", "a list of patterns, each with key, pin and sides", lambda manifest:
     isinstance(manifest["quiet"], list) and all(_pattern(entry, manifest, False) for entry in manifest["quiet"])),
    ("open", "a list of pattern keys", lambda manifest: _strings(manifest["open"], True)),
    ("states", "a list of {pin: 0 or 1}, one for each input state", lambda manifest:
     isinstance(manifest["states"], list) and len(manifest["states"]) == 2 ** len(manifest["inputs"])
     and all(_levels(state, manifest["inputs"]) for state in manifest["states"])),
    ("pin_capacitance_ff", "a finite rise and fall for every input pin", lambda manifest:
     isinstance(manifest["pin_capacitance_ff"], dict)
     and all(_edges(manifest["pin_capacitance_ff"].get(pin)) for pin in manifest["inputs"])),
    ("reference_point", "a slew_ps and a load_ff", lambda manifest: isinstance(manifest["reference_point"], dict)
     and _number(manifest["reference_point"].get("slew_ps")) and _number(manifest["reference_point"].get("load_ff"))),
    ("recorded_failures", "a list of strings", lambda manifest: _strings(manifest["recorded_failures"])),
    ("supply_cap_ff", "a finite number for each input state", lambda manifest:
     _numbers(manifest["supply_cap_ff"], len(manifest["states"]))),
    ("excluded_arcs", "a list of arc names", lambda manifest: _strings(manifest["excluded_arcs"], True)),
    ("transients", "a whole number", lambda manifest: isinstance(manifest["transients"], int)
     and not isinstance(manifest["transients"], bool) and manifest["transients"] >= 0),
    ("sub_grid", "a whole_grid_v, slew_index and load_index", lambda manifest: isinstance(manifest["sub_grid"], dict)
     and _numbers(manifest["sub_grid"].get("whole_grid_v"))
     and _indices(manifest["sub_grid"].get("slew_index")) and _indices(manifest["sub_grid"].get("load_index"))),
    ("time_base", f"'{TIME_BASE}', this version's bins", lambda manifest: manifest["time_base"] == TIME_BASE),
)


def unreadable(path, error):
    """The error for a store file that is cut short, garbled or lacks what it should hold."""
    return RunError(f"{path} can't be read ({error}): run 'ucell-droop models' to write it again")


class Tables(dict):
    """A char file's arrays by table key; a table that a reader asks for and the file lacks names the file."""

    def __init__(self, path, arrays):
        super().__init__(arrays)
        self.path = path

    def __missing__(self, key):
        raise unreadable(self.path, f"no table {key}")


def lacking(arrays, key, where):
    """The error for a table that a reader checks for and the store lacks, naming the file where it is known."""
    if isinstance(arrays, Tables):
        return unreadable(arrays.path, f"{where} has no {key}")
    return RunError(f"{where} has no {key}: run 'ucell-droop models'")


def load_arrays(path):
    """Every array of an .npz file; one that is cut short or garbled is a RunError naming it."""
    try:
        with np.load(path) as data:
            return {name: data[name] for name in data.files}
    except UNREADABLE as error:
        raise unreadable(path, f"{type(error).__name__}: {error}") from None


def load_char(cell_name, corner_name, build=None):
    folder = char_folder(corner_name, build)
    manifest_path, arrays_path = folder / f"{cell_name}.json", folder / f"{cell_name}.npz"
    if not manifest_path.is_file() or not arrays_path.is_file():
        raise RunError(f"no characterisation of {cell_name} at {corner_name} in {folder}: run 'ucell-droop models'")
    try:
        manifest = json.loads(manifest_path.read_text())
    except UNREADABLE as error:
        raise unreadable(manifest_path, f"{type(error).__name__}: {error}") from None
    missing = [key for key in MANIFEST_KEYS if not isinstance(manifest, dict) or key not in manifest]
    if missing:
        raise unreadable(manifest_path, f"no {', '.join(missing)}")

    # check every key's type and shape here, so that each reader fails before it runs anything
    for key, wanted, sound in MANIFEST_SHAPES:
        if not sound(manifest):
            raise unreadable(manifest_path, f"'{key}' is not {wanted}")
    arrays = Tables(arrays_path, load_arrays(arrays_path))
    missing = [key for key in ARRAY_KEYS if key not in arrays]
    if missing:
        raise unreadable(arrays_path, f"no {', '.join(missing)}")
    return manifest, arrays


def discard(*paths):
    """Remove outputs that a failed stage would otherwise leave looking current."""
    for path in paths:
        Path(path).unlink(missing_ok=True)


def discard_char(cell_name, corner_name, build=None):
    folder = char_folder(corner_name, build)
    discard(folder / f"{cell_name}.npz", folder / f"{cell_name}.json")


@contextmanager
def lock(folder):
    """Hold a folder for this run alone; a second run is refused at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".lock"
    with open(path, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "unknown"
            raise UsageError(f"another ucell-droop run (process {holder}) is using {folder}; "
                             "wait for it to end, then run again") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def bench_inputs(default_folder):
    """A bench's run folder (SIGNOFF_DIR where signoff sets it) and the model header and netlist that
    signoff may name; each one named must be what it says."""
    named = os.environ.get("SIGNOFF_DIR")
    folder = Path(named or default_folder)
    if folder.exists() and not folder.is_dir():
        raise UsageError(f"{'SIGNOFF_DIR names ' if named else 'the run folder '}{folder}, which is not a folder")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if path and not Path(path).is_file():
            found = "a folder" if Path(path).is_dir() else "not a file" if Path(path).exists() else "missing"
            raise UsageError(f"{name} names {path}, which is {found}")
    return folder, header, netlist
