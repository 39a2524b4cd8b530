"""Batched pattern transients with a result store"""

import hashlib
import multiprocessing
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import kit, ngspice
from .config import ROOT
from .errors import RunError

DECKS = ROOT / "decks"
BATCH = 48
START_PS = 20.0


@dataclass(frozen=True)
class Run:
    """One transient: the related pin rises at t1 and falls at t2."""

    pattern: str
    timed: str  # the loaded output, or "" for a transition that switches none
    slew_ps: float  # input 20-80% time
    load_ff: float
    expected_ps: float  # expected output slew, which sets the step and the settling gap

    @property
    def ramp_ps(self):
        return round(self.slew_ps / 0.6, 3)

    @property
    def step_ps(self):
        return round(max(self.expected_ps / 20.0, 0.05), 3)

    @property
    def settle_ps(self):
        return round(max(8.0 * self.expected_ps, 300.0) + self.ramp_ps, 3)

    @property
    def t1_ps(self):
        return START_PS

    @property
    def t2_ps(self):
        return self.t1_ps + self.ramp_ps + self.settle_ps

    @property
    def stop_ps(self):
        return self.t2_ps + self.ramp_ps + self.settle_ps

    def values(self, file):
        return {"tr": f"{self.ramp_ps:.3f}p", "t1": f"{self.t1_ps:.3f}p", "t2": f"{self.t2_ps:.3f}p",
                "cl": f"{self.load_ff:.6g}f", "step": f"{self.step_ps:.3f}p", "stop": f"{self.stop_ps:.3f}p", "file": file}


def expected_slew(slew_ps, load_ff, last_load_ff, target_ps=1500.0):
    """A rough output slew, from the load at which the grid's output slew reaches its target."""
    return 0.4 * slew_ps + 5.0 + target_ps * load_ff / last_load_ff


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render_arc(cell, corner, pattern, timed, runs, files, header=None, netlist=None):
    """A pattern transient deck; header and netlist default to the project's models and extraction."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(netlist, cell)
    sides = dict(pattern.sides)
    nodes = {pin: "in" if pin == pattern.pin else f"side_{pin}" for pin in cell.inputs}
    nodes |= {output: f"out_{output}" for output in cell.outputs}
    nodes |= {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    values = [run.values(file) for run, file in zip(runs, files)]
    return _environment.get_template("arc.sp.j2").render(
        cell=cell.full_name, pattern=pattern.key, header=(header or kit.model_header(corner)).rstrip(), netlist=str(netlist),
        first=values[0], runs=values, sides=[(pin, sides[pin]) for pin in cell.inputs if pin in sides],
        ports=" ".join(nodes[port] for port in ports), subckt=cell.full_name, outputs=cell.outputs, timed=timed)


def render_leakage(cell, corner, file):
    netlist = kit.netlist_path(cell)
    ports = kit.netlist_ports(netlist, cell)
    states = []
    for index, state in enumerate(cell.states()):
        nodes = {pin: f"in{index}_{pin}" for pin in cell.inputs} | {output: f"out{index}_{output}" for output in cell.outputs}
        nodes |= {"VPWR": f"vpwr{index}", "VPB": f"vpwr{index}", "VGND": f"vgnd{index}", "VNB": f"vgnd{index}"}
        label = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
        states.append({"index": index, "label": label, "pins": list(state.items()),
                       "ports": " ".join(nodes[port] for port in ports)})
    return _environment.get_template("leakage.sp.j2").render(
        cell=cell.full_name, header=kit.model_header(corner).rstrip(), netlist=str(netlist), states=states,
        subckt=cell.full_name, file=file)


class Store:
    """Raw results under build/raw/CORNER/CELL, named by the hash of what made them."""

    def __init__(self, cell, corner, root=None):
        self.cell, self.corner = cell, corner
        self.folder = Path(root or ROOT / "build") / "raw" / corner.name / cell.name
        netlist = kit.netlist_path(cell)
        if not netlist.is_file():
            raise RunError(f"netlist {netlist} is missing: run 'ucell-droop extract' first")
        self.salt = "\n".join([ngspice.version(), kit.models_digest(corner.process),
                               hashlib.sha256(netlist.read_bytes()).hexdigest()])

    def key(self, text):
        """The hash of a deck, its netlist, models and ngspice; paths are left out so that a moved copy still hits."""
        text = text.replace(str(kit.netlist_path(self.cell)), "NETLIST").replace(os.environ.get("PDK_ROOT", "PDK_ROOT"), "PDK_ROOT")
        return hashlib.sha256((self.salt + "\n" + text).encode()).hexdigest()[:24]

    def arc_key(self, run):
        pattern = self.cell.pattern(run.pattern)
        return self.key(render_arc(self.cell, self.corner, pattern, run.timed, [run], ["result.raw"]))

    def leakage_key(self):
        return self.key(render_leakage(self.cell, self.corner, "result.raw"))

    def path(self, key):
        return self.folder / f"{key}.raw"


def _worker_folder(build):
    identity = multiprocessing.current_process()._identity
    return Path(build) / "runs" / f"w{identity[0] if identity else 0}"


def _run_batch(job):
    """Run one batch in this worker's folder, and move each complete raw file into the store."""
    cell, corner, pattern_key, timed, runs, keys, store_folder, build = job
    folder = _worker_folder(build)
    pattern = cell.pattern(pattern_key)
    files = [f"{key}.raw" for key in keys]
    for file in files:
        (folder / file).unlink(missing_ok=True)
    text = render_arc(cell, corner, pattern, timed, runs, files)
    failures = []
    try:
        log = ngspice.run(text, folder, f"{cell.name}")
    except RunError as error:
        log, failures = "", [("", str(error))]
    if log and ngspice.errors(log):
        failures.append(("", "; ".join(ngspice.errors(log)[:2])))
    done = []
    for run, key, file in zip(runs, keys, files):
        produced = folder / file
        try:
            vectors, _ = ngspice.read_raw(produced)
            if abs(vectors["time"][-1] - run.stop_ps * 1e-12) > 1e-15 + 1e-6 * run.stop_ps * 1e-12:
                raise RunError(f"{produced.name} ends at {vectors['time'][-1]:.4g} s, not {run.stop_ps:.6g} ps")
        except RunError as error:
            failures.append((key, f"{run}: {error}"))
            continue
        os.replace(produced, Path(store_folder) / file)
        done.append(key)
    return done, failures


def simulate(cell, corner, runs, workers=None, build=None, label="transients"):
    """Make sure every run has a raw file in the store. Returns the store, each run's key and the failures."""
    store = Store(cell, corner, build and Path(build))
    store.folder.mkdir(parents=True, exist_ok=True)
    build = Path(build or ROOT / "build")
    keys = [store.arc_key(run) for run in runs]
    missing = {key: run for run, key in zip(runs, keys) if not store.path(key).is_file()}.items()
    groups = {}
    for key, run in missing:
        groups.setdefault((run.pattern, run.timed), []).append((run, key))
    jobs = []
    for (pattern_key, timed), members in groups.items():
        for start in range(0, len(members), BATCH):
            chunk = members[start:start + BATCH]
            jobs.append((cell, corner, pattern_key, timed, [run for run, _ in chunk], [key for _, key in chunk],
                         str(store.folder), str(build)))
    total, finished, failures = len(missing), 0, []
    _progress(label, cell, 0, total, len(runs) - total)
    workers = workers or len(os.sched_getaffinity(0))
    if jobs:
        if workers == 1 or len(jobs) == 1:
            results = map(_run_batch, jobs)
            pool = None
        else:
            pool = multiprocessing.get_context("fork").Pool(min(workers, len(jobs)))
            results = pool.imap_unordered(_run_batch, jobs)
        try:
            for done, failed in results:
                finished += len(done)
                failures += failed
                _progress(label, cell, finished, total, len(runs) - total)
        finally:
            if pool:
                pool.close()
                pool.join()
    return store, keys, failures


def simulate_leakage(cell, corner, build=None):
    store = Store(cell, corner, build and Path(build))
    store.folder.mkdir(parents=True, exist_ok=True)
    key = store.leakage_key()
    if not store.path(key).is_file():
        folder = Path(build or ROOT / "build") / "runs" / "w0"
        (folder / f"{key}.raw").unlink(missing_ok=True)
        log = ngspice.run(render_leakage(cell, corner, f"{key}.raw"), folder, f"{cell.name}_leakage")
        if ngspice.errors(log):
            raise RunError(f"leakage run of {cell.name} failed: {ngspice.errors(log)[0]}")
        ngspice.read_raw(folder / f"{key}.raw")
        os.replace(folder / f"{key}.raw", store.path(key))
    return store.path(key)


def _progress(label, cell, done, total, cached):
    """A bar on a terminal; elsewhere a line at every tenth of the runs."""
    text = f"  {cell.name:10s} {label:12s} {done}/{total} run, {cached} cached"
    if sys.stderr.isatty():
        width = 30
        filled = int(width * done / total) if total else width
        print(f"\r{text} [{'#' * filled}{'.' * (width - filled)}]", end="\n" if done == total else "", file=sys.stderr, flush=True)
    elif done == total or total and done * 10 // total != (done - 1) * 10 // total:
        print(text, file=sys.stderr, flush=True)
