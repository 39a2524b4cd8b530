"""Copies of the project for command-line tests"""

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from ucell_droop.speed import copy_project  # noqa: F401

# Two slews and two loads a cell, so that a whole characterisation takes a few seconds; nand2_1 and clkinv_8
# drive every pin whose capacitance is measured, clkinv_8 up to eight of its own.
SMALL_GRIDS = """[nand3_1]
slew_ps = [10, 100]
load_ff = [1, 10]
last_load_ff = 10
met = true

[clkinv_8]
slew_ps = [10, 100]
load_ff = [1, 400]
last_load_ff = 400
met = true

[nand2_1]
slew_ps = [10, 100]
load_ff = [1, 40]
last_load_ff = 40
met = true
"""


def run_cli(folder, *arguments, env=None, timeout=600):
    """Run the copy's own package as a user would, from the copy's root."""
    print(f"running ucell-droop {' '.join(arguments)} in {folder}", flush=True)
    return subprocess.run([sys.executable, "-m", "ucell_droop.cli", *arguments], cwd=folder, env=env or dict(os.environ),
                          capture_output=True, text=True, timeout=timeout)


def refused_without_library(folder, command):
    """A copy whose bench command takes no cell name (exit 2) and, with an empty build, no library (exit 1)."""
    folder = copy_project(folder)
    done = run_cli(folder, command, "nand3_1")
    print(done.stderr)
    assert done.returncode == 2 and "unrecognized arguments: nand3_1" in done.stderr
    done = run_cli(folder, command)
    print(done.stderr)
    assert done.returncode == 1 and re.search(r"no library at \S+ucell_tt_025C_1v80\.lib: run 'ucell-droop models'",
                                              done.stderr)
    return folder


def start_cli(folder, *arguments):
    return subprocess.Popen([sys.executable, "-m", "ucell_droop.cli", *arguments], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def processes_in(folder, name="ngspice"):
    """Process ids of a program whose working folder lies inside a folder."""
    folder = str(Path(folder).resolve())
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == name and os.readlink(entry / "cwd").startswith(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def characterise_two(folder):
    """Keep the copy's characterised cells to nand3_1 and clkinv_8, the ones that SMALL_GRIDS covers."""
    path = folder / "cells.toml"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("characterised = "))
    path.write_text(text.replace(line, 'characterised = ["nand3_1", "clkinv_8"]'))


def wait_for_ngspice(process, folder):
    """Wait until a started command runs ngspice in its folder; it must not end first."""
    for _ in range(3000):
        assert process.poll() is None, "the command ended before it ran ngspice"
        if processes_in(folder):
            return
        time.sleep(0.01)
    raise AssertionError("no ngspice process was seen in 30 s")


def interrupt(folder, *arguments, gaps_ms=()):
    """Start a command, send it a Ctrl-C once ngspice runs and one more after each gap, and return its
    exit code and what it printed on stderr."""
    process = start_cli(folder, *arguments)
    try:
        wait_for_ngspice(process, folder)
        process.send_signal(signal.SIGINT)
        for gap_ms in gaps_ms:
            time.sleep(gap_ms / 1000)
            process.send_signal(signal.SIGINT)
        _, errors = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
    print(errors)
    return process.returncode, errors
