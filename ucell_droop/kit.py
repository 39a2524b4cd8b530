"""Process kit access"""

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

from . import jobs
from .config import BUILD, ROOT
from .errors import RunError, UsageError

MODEL_PARAMETERS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def kit_root(kit):
    """The kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    if not kit:
        raise UsageError("no kit is named ([library] kit of cells.toml)")
    folder = Path(root) / kit
    if not (folder / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise UsageError(f"the kit {kit} is not installed under PDK_ROOT ({root})")
    return folder


def model_files(process, kit):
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


def model_header(corner, kit, symbolic=False):
    """Model includes, temperature and vdd for a corner: the lines a deck starts with.

    symbolic names each model file from the kit's folder as KIT/..., which is how the result store
    keys a deck, so that the key does not depend on how PDK_ROOT is spelt.
    """
    root = kit_root(kit)
    lines = [MODEL_PARAMETERS]
    lines += [f".include {'KIT/' + path.relative_to(root).as_posix() if symbolic else path}"
              for path in model_files(corner.process, kit)]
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


def models_digest(process, kit):
    """A hash of the contents of every model file a corner loads, nested includes too."""
    digest, seen = hashlib.sha256(), set()
    for top in model_files(process, kit):
        for path in _nested(top, seen):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def netlist_path(cell):
    """Where `signoff extract` writes a cell's netlist: always the project's own build folder."""
    return BUILD / "extracted" / f"{cell.full_name}.spice"


def extract(cell, config="signoff/ucell.toml"):
    """Extract a cell's layout with parasitic capacitance through signoff."""
    kit_root(cell.kit)
    command = [jobs.require("signoff"), "extract", config, cell.full_name]
    path = netlist_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    log = path.with_suffix(".extract.log")
    path.unlink(missing_ok=True)
    code = jobs.run(command, ROOT, log)
    if code != 0 or not path.is_file():
        said = " ".join(log.read_text(errors="replace").split())[-400:]
        raise RunError(f"signoff extract failed for {cell.full_name} (exit {code}): {said}")
    return path


def netlist_ports(path, cell):
    """The port order of the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"netlist {path} is missing: run 'ucell-droop extract' first")
    stat = path.stat()
    pins = tuple(cell.inputs + cell.outputs + ["VPWR", "VGND", "VPB", "VNB"])
    return list(_ports(str(path), stat.st_mtime_ns, stat.st_size, cell.full_name, pins))


@lru_cache(maxsize=64)
def _ports(path, modified, size, subckt, pins):
    """The ports of a netlist's subcircuit, read once for each version of the file."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(subckt)}\s+(.*)$", Path(path).read_text())
    if not match:
        raise UsageError(f"{path} has no subcircuit {subckt}")
    ports = tuple(match[1].split())
    for pin in pins:
        if pin not in ports:
            raise UsageError(f"pin {pin} of {subckt.split('__')[-1]} is not in the netlist {path}")
    return ports


def library_name(cell):
    """The kit's library of a cell, from its name prefix (sky130_fd_sc_hd__ gives sky130_fd_sc_hd)."""
    return cell.prefix.rstrip("_")


def _kit_file(path, what):
    """The text of one of the kit's files; a missing or unreadable one is bad set-up."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise UsageError(f"can't read the kit's {what} {path}: {error}") from None


def _macro(cell):
    """The text of a cell's MACRO in the kit's LEF."""
    library = library_name(cell)
    text = _kit_file(kit_root(cell.kit) / "libs.ref" / library / "lef" / f"{library}.lef", "LEF")
    match = re.search(rf"^MACRO {re.escape(cell.full_name)}\s*$(.*?)^END {re.escape(cell.full_name)}", text, re.S | re.M)
    if not match:
        raise UsageError(f"the kit's LEF has no macro {cell.full_name}")
    return match[1]


def cell_size(cell):
    """Width and height in um from the kit's LEF."""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", _macro(cell))
    if not size:
        raise UsageError(f"the kit's LEF gives no SIZE for {cell.full_name}")
    return float(size[1]), float(size[2])


def cell_area(cell):
    """Area in um2 from the kit's LEF."""
    width, height = cell_size(cell)
    return round(width * height, 6)


def rail_width(cell):
    """Width in um of the cell's met1 VPWR rail, from the height of its pin's rectangle in the LEF."""
    pin = re.search(r"PIN VPWR\b(.*?)END VPWR", _macro(cell), re.S)
    rect = re.search(r"LAYER met1\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pin[1] if pin else "")
    if not rect:
        raise UsageError(f"the kit's LEF gives no met1 rectangle for VPWR of {cell.full_name}")
    return round(float(rect[4]) - float(rect[2]), 6)


def _layer(cell, layer):
    """A routing layer's section of the kit's nominal technology LEF, and the file's path."""
    library = library_name(cell)
    path = kit_root(cell.kit) / "libs.ref" / library / "techlef" / f"{library}__nom.tlef"
    text = _kit_file(path, "technology LEF")
    match = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}", text, re.S | re.M)
    return (match[1] if match else ""), path


def _layer_value(cell, layer, pattern, what):
    section, path = _layer(cell, layer)
    value = re.search(pattern + r"\s+([\d.eE+-]+)\s*;", section)
    if not value:
        raise UsageError(f"{path} gives no {what} of {layer}")
    return float(value[1])


def sheet_resistance(cell, layer="met1"):
    """Sheet resistance in ohm per square of a layer, from the kit's nominal technology LEF."""
    return _layer_value(cell, layer, r"RESISTANCE\s+RPERSQ", "sheet resistance")


def wire_width(cell, layer="met1"):
    """A layer's default wire width in um."""
    return _layer_value(cell, layer, r"(?m)^\s*WIDTH", "width")


def wire_capacitance(cell, layer="met1"):
    """Capacitance in F per um of a wire of the layer's default width: its area and both its edges."""
    area = _layer_value(cell, layer, r"CAPACITANCE\s+CPERSQDIST", "area capacitance")
    edge = _layer_value(cell, layer, r"EDGECAPACITANCE", "edge capacitance")
    return (area * wire_width(cell, layer) + 2.0 * edge) * 1e-12


def kit_liberty(cell, corner_name):
    """The kit's own Liberty file of a cell's library at a corner."""
    library = library_name(cell)
    return kit_root(cell.kit) / "libs.ref" / library / "lib" / f"{library}__{corner_name}.lib"
