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
    return {name: values if name in ("supply_v", "slew_ps", "load_ff", "leakage_nw") else values[index]
            for name, values in arrays.items()}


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
                 "recorded_failures", "supply_cap_ff", "excluded_arcs", "transients", "sub_grid", "open")
ARRAY_KEYS = ("supply_v", "slew_ps", "load_ff", "leakage_nw")
UNREADABLE = (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error)


def unreadable(path, error):
    """The error for a store file that is cut short, garbled or lacks what it should hold."""
    return RunError(f"{path} can't be read ({error}): run 'ucell-droop models' to write it again")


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
    arrays = load_arrays(arrays_path)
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
            raise UsageError(f"{name} names {path}, which is missing")
    return folder, header, netlist
