"""Design mapping in Yosys"""

import collections
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import jobs
from .config import ROOT
from .errors import RunError
from .liberty_reader import read_tables

SCRIPT = ROOT / "yosys" / "map.tcl"
DESIGN = ROOT / "designs" / "small_alu.v"
TOP = "small_alu"
TIMEOUT_S = 300
SHOWN_FAULTS = 5

_SECTION = re.compile(r"^\d+(?:\.\d+)*\. Executing (.*)")
_ABC_COMMAND = re.compile(r"^ABC: \+ (\S+)")
_ERROR = re.compile(r"^(?:ERROR\b|ABC: Error\b|\*\* cmd error)")
_WARNING = re.compile(r"\bwarning\b", re.I)
_LIBERTY_WORDS = re.compile(r"liberty|\bscl\b|genlib", re.I)

_NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_MODULE = re.compile(rf"^module\s+{_NAME}\s*(?:\(.*\))?\s*;$")
_DECLARATION = re.compile(r"^(?:input|output|inout|wire)\b[^;]*;$")
_ASSIGN = re.compile(r"^assign\s+[^=;]+=([^;]+);$")
_OPERATOR = re.compile(r"[~!&|^?+*/%<>=-]")
_INSTANCE = re.compile(rf"^({_NAME})\s+({_NAME})\s*\($")
_PIN = re.compile(r"^\.(\w+)\(([^()]*)\),?$")
_COMMENT = re.compile(r"^(?:/\*.*\*/|//.*)$")


def log_faults(text, library):
    """The lines of a Yosys log that fail a mapping, errors first, then every warning about the library.

    A warning is about the library when it names the library's file, speaks of Liberty or of ABC's SCL
    form of it, or comes from read_liberty, or from ABC between its read_lib or read_scl and its next
    command.
    """
    names = {str(library), Path(library).name}
    errors, warnings = [], []
    reading_liberty = abc_reading = False
    for line in text.splitlines():
        section = _SECTION.match(line)
        if section:
            reading_liberty = section[1].startswith(("Liberty frontend", "READ_LIBERTY"))
            abc_reading = False
        command = _ABC_COMMAND.match(line)
        if command:
            abc_reading = command[1] in ("read_lib", "read_scl")

        if _ERROR.match(line):
            errors.append(line.strip())
        elif _WARNING.search(line) and (reading_liberty or abc_reading or _LIBERTY_WORDS.search(line)
                                        or any(name in line for name in names)):
            warnings.append(line.strip())
    return errors + warnings


def _unmapped(expression):
    """Whether the right side of an assign computes anything, which a mapped netlist leaves to its cells."""
    return bool(_OPERATOR.search(re.sub(r"\\\S+", "", expression)))


def check_netlist(netlist, library):
    """Check that a flat netlist from Yosys's write_verilog -noattr instantiates only the library's cells
    and pins, and count them.

    Returns a Counter of instances by cell name. Raises RunError naming the file when the netlist or the
    library is missing or can't be read, when a cell or pin is not in the library, or when a line of the
    netlist is not a module, declaration, plain assign, instance or pin line.
    """
    netlist, library = Path(netlist), Path(library)
    for path, what in ((netlist, "netlist"), (library, "library")):
        if not path.is_file():
            raise RunError(f"the {what} {path} is missing")
    try:
        lines = netlist.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"can't read the netlist {netlist}: {error}") from error
    cells = read_tables(library)

    counts = collections.Counter()
    in_module = False
    cell = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{netlist} line {number}"
        if not line or _COMMENT.match(line):
            continue

        # read the open instance's pins
        if cell is not None:
            pin = _PIN.match(line)
            if line == ");":
                cell = None
            elif not pin:
                raise RunError(f"{where}: can't read {line[:60]!r} in an instance of {cell}")
            elif pin[1] not in cells[cell]["pins"]:
                raise RunError(f"{where}: {cell} has no pin {pin[1]} in {library}")
            continue

        # open and close the module
        if not in_module:
            if not _MODULE.match(line):
                raise RunError(f"{where}: can't read {line[:60]!r} outside a module")
            in_module = True
            continue
        if line == "endmodule":
            in_module = False
            continue

        # pass declarations and plain connections, count instances
        assign = _ASSIGN.match(line)
        instance = _INSTANCE.match(line)
        if _DECLARATION.match(line):
            continue
        if assign:
            if _unmapped(assign[1]):
                raise RunError(f"{where}: {line[:60]!r} is logic that no library cell carries")
            continue
        if not instance:
            raise RunError(f"{where}: can't read {line[:60]!r}")
        cell = instance[1].removeprefix("\\")
        if cell not in cells:
            raise RunError(f"{where}: cell {cell} (instance {instance[2]}) is not defined in {library}")
        counts[cell] += 1

    if cell is not None or in_module:
        raise RunError(f"{netlist} ends inside {'an instance of ' + cell if cell else 'a module'}")
    return counts


def map_design(library, folder, design=DESIGN, top=TOP):
    """Map a design onto a Liberty library with Yosys (yosys/map.tcl) and check the netlist it writes.

    library is the Liberty file, folder the run folder, design a Verilog file (designs/small_alu.v) and
    top its top module (small_alu). The folder receives TOP.v, the flat mapped netlist written with
    write_verilog -noattr -noexpr, and yosys.log. Returns the netlist's path and check_netlist's Counter
    of instances by cell name.

    Raises RunError, and leaves no TOP.v, when the library or the design is missing, Yosys exits non-zero
    or does not finish in TIMEOUT_S, the log holds an error or a warning about the library (log_faults), or
    the netlist fails check_netlist. Raises UsageError when yosys is not on PATH.
    """
    library, design, folder = Path(library).resolve(), Path(design).resolve(), Path(folder)
    for path, what in ((library, "library"), (design, "design")):
        if not path.is_file():
            raise RunError(f"the {what} {path} is missing")
    yosys = jobs.require("yosys")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.v"
    partial = folder / f".{top}.v.partial"
    log = folder / "yosys.log"
    netlist.unlink(missing_ok=True)

    # run Yosys
    # abc hangs where TERM is unset or dumb and TMPDIR is long, so every run gets a short temporary
    # folder of its own. A fresh one also keeps Yosys from reusing its cached SCL of an older library.
    scratch = tempfile.mkdtemp(prefix="yosys", dir="/tmp")
    environment = os.environ | {"TMPDIR": scratch, "MAP_LIBRARY": str(library), "MAP_DESIGN": str(design),
                                "MAP_TOP": top, "MAP_NETLIST": str(partial.resolve())}
    running = []
    try:
        with jobs.held():
            running.append(jobs.start([yosys, "-c", str(SCRIPT)], folder, log, environment))
        status = running[0].wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        jobs.stop(running)
        partial.unlink(missing_ok=True)
        raise RunError(f"Yosys mapping {design.name} onto {library} did not finish in {TIMEOUT_S} s; see {log}") from None
    except BaseException:
        jobs.stop(running)
        partial.unlink(missing_ok=True)
        raise
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    # judge the log, then the netlist
    faults = log_faults(log.read_text(errors="replace"), library)
    if status != 0 or faults or not partial.is_file():
        partial.unlink(missing_ok=True)
        said = "; ".join(faults[:SHOWN_FAULTS]) or "no error printed"
        raise RunError(f"Yosys mapping {design.name} onto {library} failed (exit {status}): {said}; see {log}")
    os.replace(partial, netlist)
    try:
        counts = check_netlist(netlist, library)
    except RunError:
        netlist.unlink(missing_ok=True)
        raise
    return netlist, counts
