"""Simulation speed against plain ngspice"""

import argparse
import json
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


def run_measured(command, cwd=None, echo=False):
    """Run a command and read its output as it comes, printed when echo is set: its exit code, its output
    lines, its seconds and the largest resident set in kB of it or of any process that it reaped."""
    lines = []
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    try:
        for line in process.stdout:
            lines.append(line.rstrip())
            if echo:
                print(f"  | {line.rstrip()}", flush=True)

        # wait4 gives the child's own peak, or its largest reaped child's where that is larger
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        # SIGTERM lets the command stop its own ngspice processes, which run in sessions of their own
        process.terminate()
        process.wait()
        raise
    finally:
        process.stdout.close()
    return os.waitstatus_to_exitcode(status), lines, time.monotonic() - start, usage.ru_maxrss


def run_tool(folder, cell, corner, workers):
    """ucell-droop simulate in the copy, its output passed on as it comes. Returns seconds and peak kB."""
    command = [sys.executable, "-m", "ucell_droop.cli", "simulate", cell.name, "--corner", corner.name,
               "-j", str(workers)]
    code, lines, seconds, peak = run_measured(command, folder, echo=True)
    if code != 0:
        raise RunError(f"ucell-droop simulate exited {code}; its last lines:\n  " + "\n  ".join(lines[-TAIL_LINES:]))
    return seconds, peak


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


LOOP_PARTS = ("timing", "waveforms", "placing", "solving")


def loop_child(cell_name, corner_name, case, stages, what):
    """Run one ring in this process, the loop or the ngspice ring, and print its figures as JSON."""
    from . import droop, ring
    from .rings import Timing

    cell = config.get_cell(cell_name)
    corner = config.load_corners()[corner_name]
    start = time.monotonic()
    if what == "spice":
        with tempfile.TemporaryDirectory() as temporary:
            found = ring.run_spice(cell, corner, case, Path(temporary) / "ring", stages=stages, log=lambda text: None)
        figures = {"period_ps": found["period_ps"]}
    else:
        timing = Timing.load_for(cell, corner.name)
        row = timing.row(cell, case, stages)
        try:
            result = droop.loop(timing.model, cell, timing.load, corner.vdd, row, log=lambda text: None,
                                stages=stages, neighbours=timing.neighbours)
        except RunError as error:
            figures = {"error": str(error)}
        else:
            steps = int(np.ceil((result.transitions[-1].t_out_ps + result.period_ps) / droop.STEP_PS))
            figures = {"period_ps": result.period_ps, "passes": result.passes, "parts": result.seconds,
                       "steps": steps * (result.passes - 1), "nodes": row.nodes}
    print(json.dumps(figures | {"seconds": time.monotonic() - start}))
    return 0


def measure_child(cell, corner, case, stages, what):
    """One ring in a child process: its figures, and the largest resident set of the child or of the
    processes it ran (ngspice)."""
    command = [sys.executable, "-m", "ucell_droop.speed", "--child", what, cell.name, corner.name, case, str(stages)]
    code, lines, _, peak = run_measured(command)
    if code != 0:
        raise RunError(f"the {what} run of {stages} stages exited {code}; its last lines:\n  "
                       + "\n  ".join(lines[-TAIL_LINES:]))
    try:
        return json.loads(lines[-1]) | {"peak_kb": peak}
    except (IndexError, ValueError):
        raise RunError(f"the {what} run of {stages} stages printed no figures; its output:\n  "
                       + "\n  ".join(lines[-TAIL_LINES:])) from None


def spice_estimate(measured, stages):
    """ngspice's time for a ring, on the power of the stage count through the two longest measured rings."""
    (few, few_s), (many, many_s) = sorted(measured.items())[-2:]
    power = np.log(many_s / few_s) / np.log(many / few)
    return many_s * (stages / many) ** power, power


def loop_speed(cell, corner, stages_list, case="strapped", long_list=(), long_case=None, log=print):
    """The loop's time and memory against the ngspice ring's on a rail case, for each stage count, with
    where the loop's time goes; rings of long_list run the loop alone on long_case (case when None), and
    ngspice's time for them is estimated from the measured rings."""
    long_case = long_case or case
    lines = [f"{cell.name} on the {case} case" + (f", and on the {long_case} case from {min(long_list)} stages"
                                                  if long_list and long_case != case else "")
             + ", each ring in a process of its own (MiB: its largest resident set)",
             f"{'stages':>6s} {'ngspice s':>10s} {'MiB':>6s} {'loop s':>7s} {'MiB':>6s} {'loop/ngspice':>12s} "
             f"{'passes':>6s} {'timing s':>8s} {'waveforms s':>11s} {'placing s':>9s} {'solving s':>9s} "
             f"{'rail steps':>10s}"]
    measured, notes = {}, []
    for stages in list(stages_list) + list(long_list):
        estimated = stages not in stages_list
        spice = None
        if not estimated:
            log(f"ngspice ring of {cell.name}, {stages} stages on {case}")
            spice = measure_child(cell, corner, case, stages, "spice")
            measured[stages] = spice["seconds"]
        log(f"feedback loop of {cell.name}, {stages} stages on {long_case if estimated else case}")
        found = measure_child(cell, corner, long_case if estimated else case, stages, "loop")
        if estimated and len(measured) >= 2:
            spice_s, power = spice_estimate(measured, stages)
            spice_text = f"~{spice_s:9.0f}"
            notes.append(f"ngspice's time at {stages} stages is an estimate: {spice_s:.0f} s, from the measured "
                         f"rings' time growing as the stage count to the power {power:.2f}")
        elif estimated:
            spice_s, spice_text = None, f"{'-':>10s}"
        else:
            spice_s, spice_text = spice["seconds"], f"{spice['seconds']:10.1f}"
        spice_mib = f"{spice['peak_kb'] / 1024:6.0f}" if spice else f"{'-':>6s}"
        if "error" in found:
            lines.append(f"{stages:6d} {spice_text} {spice_mib}  the loop stopped after {found['seconds']:.1f} s: "
                         f"{found['error']}")
            continue
        ratio = f"{found['seconds'] / spice_s:12.4f}" if spice_s else f"{'-':>12s}"
        parts = found["parts"]
        lines.append(f"{stages:6d} {spice_text} {spice_mib} {found['seconds']:7.1f} {found['peak_kb'] / 1024:6.0f} "
                     f"{ratio} {found['passes']:6d} {parts['timing']:8.1f} {parts['waveforms']:11.1f} "
                     f"{parts['placing']:9.1f} {parts['solving']:9.1f} {found['steps']:10d}")
        if spice:
            notes.append(f"{stages} stages: period {found['period_ps']:.1f} ps in the loop, {spice['period_ps']:.1f} ps "
                         f"in ngspice")
    return "\n".join(lines + notes)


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
                        help="time the feedback loop against the ngspice ring for these stage counts first; the "
                             "cell must be characterised")
    parser.add_argument("--loop-long", type=positive_count, nargs="*", default=[],
                        help="time the loop alone for these stage counts, with ngspice's time estimated from the "
                             "--loop-stages rings")
    parser.add_argument("--loop-case", default="strapped", help="the rail case of the loop's rings (default: strapped)")
    parser.add_argument("--loop-long-case", help="the rail case of the --loop-long rings (default: --loop-case)")
    parser.add_argument("--loop-only", action="store_true", help="time the loop alone, not the sweep")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as done:
        return done.code
    data, _ = config.load_cells()
    cell = config.get_cell(arguments.cell)
    corner = corners[arguments.corner]
    if arguments.loop_stages or arguments.loop_long:
        print(loop_speed(cell, corner, arguments.loop_stages, arguments.loop_case, arguments.loop_long,
                         arguments.loop_long_case, log=lambda text: print(text, flush=True)))
    if not arguments.loop_only:
        print(benchmark(cell, corner, arguments.jobs, data))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--child"]:
        what, cell_name, corner_name, case, stages = argv[1:]
        return exit_code("ucell_droop.speed", lambda: loop_child(cell_name, corner_name, case, int(stages), what))
    return exit_code("ucell_droop.speed", lambda: _run(argv))


if __name__ == "__main__":
    sys.exit(main())
