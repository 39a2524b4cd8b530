"""Simulation speed against plain ngspice"""

import argparse
import collections
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import char, config, jobs, kit, ngspice, simulate
from .cli import exit_code, positive_count
from .errors import RunError, UsageError

DEFAULT_CELL = "clkinv_8"
DEFAULT_CORNER = "tt_025C_1v80"
SOURCES = ("ucell_droop", "decks", "tcl", "designs", "yosys", "signoff", "tests/cases", "cells.toml", "grids.toml",
           "pyproject.toml", "Makefile")
TAIL_LINES = 20


@dataclass(frozen=True)
class Measured:
    """One run of the sweep: its transients, wall time and the largest resident set of its processes."""

    name: str
    transients: int
    seconds: float
    peak_kb: int

    @property
    def rate(self):
        return self.transients / self.seconds


def table(tool, plain):
    """Both runs side by side, then the ratio of their rates."""
    lines = [f"{'':14s} {'transients':>10s} {'seconds':>8s} {'transients/s':>12s} {'largest process MiB':>19s}"]
    for measured in (tool, plain):
        lines.append(f"{measured.name:14s} {measured.transients:10d} {measured.seconds:8.1f} "
                     f"{measured.rate:12.2f} {measured.peak_kb / 1024:19.1f}")
    lines.append(f"rate of {tool.name} / rate of {plain.name}: {tool.rate / plain.rate:.3f}")
    return "\n".join(lines)


def copy_project(folder, netlists=None):
    """The project's sources in a new folder with an empty store, and the extracted netlists when given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in SOURCES:
        source = config.ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    if netlists:
        shutil.copytree(netlists, folder / "build" / "extracted")
    return folder


def run_tool(folder, cell, corner, workers):
    """ucell-droop simulate in the copy, its output passed on as it comes. Returns seconds and peak kB."""
    command = [sys.executable, "-m", "ucell_droop.cli", "simulate", cell.name, "--corner", corner.name,
               "-j", str(workers)]
    tail = collections.deque(maxlen=TAIL_LINES)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    try:
        for line in process.stdout:
            tail.append(line.rstrip())
            print(f"  | {line.rstrip()}", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        # SIGTERM lets the command stop its own ngspice processes, which run in sessions of their own
        process.terminate()
        process.wait()
        raise
    finally:
        process.stdout.close()
    seconds = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise RunError(f"ucell-droop simulate exited {process.returncode}; its last lines:\n  " + "\n  ".join(tail))
    return seconds, usage.ru_maxrss


def run_plain(cell, corner, runs, workers, build):
    """The same batch decks, each run by ngspice alone in a folder of its own. Returns the transients and peak kB."""
    store = simulate.Store(cell, corner, build)
    missing = {store.arc_key(run): run for run in runs}
    batches = simulate.batched(missing)
    print(f"  {len(missing)} transients in {len(batches)} deck{'s' if len(batches) > 1 else ''}", flush=True)
    progress = simulate.Progress("ngspice", cell, len(missing), 0, stream=sys.stdout)
    pending, running, peak = list(enumerate(batches)), {}, 0
    try:
        while pending or running:
            # fill every free slot
            while pending and len(running) < workers:
                number, batch = pending.pop(0)
                folder = Path(build) / "runs" / f"deck{number}"
                with jobs.held():
                    process = ngspice.start(simulate.render_batch(cell, corner, batch), folder)
                    running[process.pid] = (process, folder, batch)

            # Each ngspice is reaped here with wait4 for its own peak. RUSAGE_CHILDREN after all would
            # also count the ucell-droop run and ngspice --version, which this process reaped earlier.
            pid, status, usage = os.wait4(-1, 0)
            process, folder, batch = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            peak = max(peak, usage.ru_maxrss)

            # check the exit code and every raw file
            if process.returncode != 0:
                log = (folder / "deck.log").read_text(errors="replace").splitlines()[-TAIL_LINES:]
                raise RunError(f"ngspice exited {process.returncode} on {folder / 'deck.sp'}; its last lines:\n  "
                               + "\n  ".join(log))
            absent = [f"{key}.raw" for _, key in batch if not (folder / f"{key}.raw").is_file()]
            if absent:
                raise RunError(f"ngspice wrote no {', '.join(absent[:3])} in {folder}")
            progress.advance(len(batch))
    except BaseException:
        jobs.stop([process for process, _, _ in running.values()])
        raise
    progress.close()
    return len(missing), peak


def benchmark(cell, corner, workers, data):
    """Both runs of the cell's supply sweep from empty stores, as a table."""
    netlist = kit.netlist_path(cell)
    if not netlist.is_file():
        raise UsageError(f"{netlist} is missing: run 'make models' first")
    jobs.require("ngspice")
    runs = char.plan(cell, config.grid_of(cell), corner, config.supplies(data, corner))

    with tempfile.TemporaryDirectory(prefix="ucell-speed-") as temporary:
        # copy the project with an empty store
        folder = copy_project(Path(temporary) / "project", config.BUILD / "extracted")
        print(f"copied the project to {folder}", flush=True)

        # run 1 through the tool
        print(f"run 1: ucell-droop simulate {cell.name}, {len(runs)} transients, {workers} at once", flush=True)
        seconds, peak = run_tool(folder, cell, corner, workers)
        tool = Measured("ucell-droop", len(runs), seconds, peak)
        print(f"run 1 done in {seconds:.1f} s", flush=True)

        # Run 2 renders its decks from the project's own netlist, because kit.netlist_path looks
        # nowhere else; only its results go to the empty folder.
        print(f"run 2: plain ngspice on the same decks of {cell.name}, {workers} at once", flush=True)
        start = time.monotonic()
        count, peak = run_plain(cell, corner, runs, workers, Path(temporary) / "plain")
        seconds = time.monotonic() - start
        plain = Measured("plain ngspice", count, seconds, peak)
        print(f"run 2 done in {seconds:.1f} s", flush=True)
    print(f"removed {temporary}", flush=True)
    return table(tool, plain)


def loop_speed(cell, corner, stages_list, case="far", log=print):
    """The loop's time against the ngspice ring's on a rail case, for each stage count, and where the
    loop's time goes."""
    from . import droop, ring
    from .rings import Timing

    timing = Timing.load_for(cell, corner.name)
    lines = [f"{cell.name} on the {case} case",
             f"{'stages':>6s} {'ngspice s':>9s} {'loop s':>7s} {'loop/ngspice':>12s} {'passes':>6s} "
             f"{'timing s':>8s} {'placing s':>9s} {'solving s':>9s} {'rail steps':>10s}"]
    with tempfile.TemporaryDirectory() as temporary:
        for stages in stages_list:
            log(f"ngspice ring of {cell.name}, {stages} stages on {case}")
            start = time.monotonic()
            ring.run_spice(cell, corner, case, Path(temporary) / f"ring_{stages}", stages=stages, log=log)
            spice_seconds = time.monotonic() - start
            log(f"feedback loop of {cell.name}, {stages} stages on {case}")
            row = timing.row(cell, case, stages)
            start = time.monotonic()
            try:
                result = droop.loop(timing.model, cell, timing.load, corner.vdd, row, log=lambda text: None,
                                    stages=stages, neighbours=timing.neighbours)
            except RunError as error:
                # a ring whose drop leaves the sweep has no loop time; say why and go on
                lines.append(f"{stages:6d} {spice_seconds:9.1f}  the loop stopped after {time.monotonic() - start:.1f} s: {error}")
                continue
            loop_seconds = time.monotonic() - start
            steps = int(np.ceil((result.transitions[-1].t_out_ps + result.period_ps) / droop.STEP_PS))
            parts = result.seconds
            lines.append(f"{stages:6d} {spice_seconds:9.1f} {loop_seconds:7.1f} {loop_seconds / spice_seconds:12.2f} "
                         f"{result.passes:6d} {parts['timing']:8.1f} {parts['placing']:9.1f} {parts['solving']:9.1f} "
                         f"{steps * (result.passes - 1):10d}")
    return "\n".join(lines)


def _run(argv):
    corners = config.load_corners()
    parser = argparse.ArgumentParser(
        prog="python -m ucell_droop.speed",
        description="Run a cell's supply sweep through ucell-droop simulate and through plain ngspice, "
                    "each from an empty store, and compare their rates.")
    parser.add_argument("cell", nargs="?", default=DEFAULT_CELL, help=f"a cell of cells.toml (default: {DEFAULT_CELL})")
    parser.add_argument("-j", "--jobs", type=positive_count, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: one a core that this process may use)")
    parser.add_argument("--corner", default=DEFAULT_CORNER, choices=sorted(corners),
                        help=f"a corner of signoff/ucell.limits.toml (default: {DEFAULT_CORNER})")
    parser.add_argument("--loop-stages", type=positive_count, nargs="*", default=[],
                        help="time the feedback loop against the ngspice ring on the far case for these stage "
                             "counts first; the cell must be characterised")
    parser.add_argument("--loop-case", default="far", help="the rail case of the loop's rings (default: far)")
    parser.add_argument("--loop-only", action="store_true", help="time the loop alone, not the sweep")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as done:
        return done.code
    data, _ = config.load_cells()
    cell = config.get_cell(arguments.cell)
    corner = corners[arguments.corner]
    if arguments.loop_stages:
        print(loop_speed(cell, corner, arguments.loop_stages, arguments.loop_case, log=lambda text: print(text, flush=True)))
    if not arguments.loop_only:
        print(benchmark(cell, corner, arguments.jobs, data))
    return 0


def main(argv=None):
    return exit_code("ucell_droop.speed", lambda: _run(argv))


if __name__ == "__main__":
    sys.exit(main())
