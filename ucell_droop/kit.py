"""Process kit access"""

import hashlib
import os
import re
import subprocess
from pathlib import Path

from .config import ROOT
from .errors import RunError, UsageError

LIBRARY = "sky130_fd_sc_hd"
MODEL_PARAMETERS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def kit_root(kit="sky130A"):
    """The kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not (folder / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise UsageError(f"the kit {kit} is not installed under PDK_ROOT ({root})")
    return folder


def model_files(process, kit="sky130A"):
    """The model files of a process corner, in the order that the kit's section loads them."""
    combined = kit_root(kit) / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise UsageError(f"the kit has no model section {process}")
    files = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if words and words[0] == ".include":
            files.append(combined / words[1])
        elif words and words[0] == ".lib":
            raise UsageError(f"section {process} calls another section, which this reader does not follow")
    return files


def model_header(corner, kit="sky130A"):
    """Model includes, temperature and vdd for a corner: the lines a deck starts with."""
    lines = [MODEL_PARAMETERS]
    lines += [f".include {path}" for path in model_files(corner.process, kit)]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def _nested(path, seen):
    """A file and every file it includes, depth first."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    yield path
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise UsageError(f"can't read model file {path}: {error}") from error
    for match in re.finditer(r"(?im)^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", text):
        child = Path(match[1]) if os.path.isabs(match[1]) else path.parent / match[1]
        if child.is_file():
            yield from _nested(child, seen)


def models_digest(process, kit="sky130A"):
    """A hash of the contents of every model file a corner loads, nested includes too."""
    digest, seen = hashlib.sha256(), set()
    for top in model_files(process, kit):
        for path in _nested(top, seen):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def netlist_path(cell):
    return ROOT / "build" / "extracted" / f"{cell.full_name}.spice"


def extract(cell, config="signoff/ucell.toml"):
    """Extract a cell's layout with parasitic capacitance through signoff."""
    kit_root()
    path = netlist_path(cell)
    done = subprocess.run(["signoff", "extract", config, cell.full_name], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise RunError(f"signoff extract failed for {cell.full_name}: {done.stdout.strip()} {done.stderr.strip()}")
    return path


def netlist_ports(path, cell):
    """The port order of the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"netlist {path} is missing: run 'ucell-droop extract' first")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell.full_name)}\s+(.*)$", path.read_text())
    if not match:
        raise UsageError(f"{path} has no subcircuit {cell.full_name}")
    ports = match[1].split()
    for pin in cell.inputs + cell.outputs + ["VPWR", "VGND", "VPB", "VNB"]:
        if pin not in ports:
            raise UsageError(f"pin {pin} of {cell.name} is not in the netlist {path}")
    return ports


def cell_area(cell, kit="sky130A"):
    """Area in um2 from the kit's LEF."""
    lef = kit_root(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell.full_name)}\s*$(.*?)^END {re.escape(cell.full_name)}", text, re.S | re.M)
    if not match:
        raise UsageError(f"the kit's LEF has no macro {cell.full_name}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match[1])
    return round(float(size[1]) * float(size[2]), 6)


def kit_liberty(corner_name, kit="sky130A"):
    return kit_root(kit) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner_name}.lib"
