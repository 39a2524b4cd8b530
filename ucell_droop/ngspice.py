"""ngspice runs and raw files"""

import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import jobs
from .errors import RunError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Undefined parameter|Unable to open|"
                    r"Too (few|many) parameters for subcircuit|doAnalyses: ", re.M)


@lru_cache(maxsize=1)
def version():
    """ngspice's own version line."""
    done = subprocess.run([jobs.require("ngspice"), "--version"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode != 0 or not lines:
        raise RunError(f"ngspice --version failed: {done.stderr.strip()}")
    return lines[0]


def errors(log):
    """Lines of a log that void its results."""
    return [line.strip()[:200] for line in log.splitlines() if _ERROR.search(line)]


def _prepare(deck_text, folder, name):
    """Write a deck and its .spiceinit into its worker's folder; returns the command and its environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck_text)
    env = {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "HOME": str(folder),
           "PATH": os.environ.get("PATH", "/usr/bin:/bin")}
    return [jobs.require("ngspice"), "-b", f"{name}.sp"], env


def start(deck_text, folder, name="deck"):
    """Start a deck in batch mode, one thread, with its own .spiceinit; call it inside jobs.held()."""
    command, env = _prepare(deck_text, folder, name)
    return jobs.start(command, folder, Path(folder) / f"{name}.log", env)


def finish(folder, name, code):
    """The log of a finished deck; a failed process or an error line in the log voids it."""
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = errors(log)
    if code != 0:
        raise RunError(f"ngspice exited {code} on {Path(folder) / name}.sp: {'; '.join(found[:2])}")
    if found:
        raise RunError(f"ngspice reported on {Path(folder) / name}.sp: {'; '.join(found[:2])}")
    return log


def run(deck_text, folder, name="deck"):
    """Run a deck to its end and return its log."""
    command, env = _prepare(deck_text, folder, name)
    return finish(folder, name, jobs.run(command, folder, Path(folder) / f"{name}.log", env))


def read_raw(path):
    """A binary raw file as ({vector name: array}, header text). Raises on a truncated or garbled file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RunError(f"can't read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)
    except TypeError as error:
        raise RunError(f"{path} has a garbled header") from error
    if "complex" in header.split("Flags:")[-1].splitlines()[0] or len(names) != variables or not variables:
        raise RunError(f"{path} has a garbled header")
    body = data[marker + len("Binary:\n"):]

    # ngspice may count one point more or less than it writes in a transient, so only whole rows are trusted
    if len(body) % (8 * variables) or len(body) < 8 * variables:
        raise RunError(f"{path} is truncated")
    rows = len(body) // (8 * variables)
    if abs(rows - points) > 1:
        raise RunError(f"{path} holds {rows} points where its header says {points}")
    table = np.frombuffer(body, dtype="<f8").reshape(rows, variables)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}, header


def check_end(vectors, stop, where):
    """A transient must reach its stop time (s); one that ended early is no result."""
    end = float(vectors["time"][-1])
    if abs(end - stop) > 1e-6 * stop + 1e-15:
        raise RunError(f"{where} ends at {end:.6g} s, not {stop:.6g} s")
