"""ngspice runs and raw files"""

import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

from .errors import RunError, UsageError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Undefined parameter|Unable to open|"
                    r"Too (few|many) parameters for subcircuit|doAnalyses: ", re.M)


@lru_cache(maxsize=1)
def version():
    """ngspice's own version line."""
    if not shutil.which("ngspice"):
        raise UsageError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode != 0 or not lines:
        raise RunError(f"ngspice --version failed: {done.stderr.strip()}")
    return lines[0]


def errors(log):
    """Lines of a log that void its results."""
    return [line.strip()[:200] for line in log.splitlines() if _ERROR.search(line)]


def run(deck_text, folder, name="deck"):
    """Run a deck in batch mode in its worker's folder. Returns the log text; raises on a failed process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"ngspice exited {done.returncode} on {deck}: {'; '.join(errors(log)[:2])}")
    return log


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
    if "complex" in header.split("Flags:")[-1].splitlines()[0] or len(names) != variables:
        raise RunError(f"{path} has a garbled header")
    body = data[marker + len("Binary:\n"):]
    # ngspice writes the point count before the last point in a tran; trust the body, but only whole rows
    if len(body) % (8 * variables) or len(body) < 8 * variables:
        raise RunError(f"{path} is truncated")
    rows = len(body) // (8 * variables)
    if abs(rows - points) > 1:
        raise RunError(f"{path} holds {rows} points where its header says {points}")
    table = np.frombuffer(body, dtype="<f8").reshape(rows, variables)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}, header
