"""Batched pattern transients with a result store"""

import hashlib
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import jobs, kit, ngspice
from .config import BUILD, RAILS, ROOT, when_text
from .errors import RunError

DECKS = ROOT / "decks"
BATCH = 48
START_PS = 20.0
NETLIST = "NETLIST"


def ramp_ps(slew_ps):
    """The full 0 to vdd ramp of an input whose 20-80% slew is slew_ps, as the testbench runs it."""
    return round(slew_ps / 0.6, 3)


@dataclass(frozen=True)
class Run:
    """One transient: the related pin rises at t1 and falls at t2."""

    pattern: str
    timed: str  # the loaded output, or "" for a transition that switches none
    slew_ps: float  # input 20-80% time
    load_ff: float
    expected_ps: float  # expected output slew, which sets the step and the settling gap
    vdd: float
    least_ps: float = 0.0  # a floor of the settling gap as a slew, from the cell's grid (grid.settle_floor)

    @property
    def ramp_ps(self):
        return ramp_ps(self.slew_ps)

    @property
    def step_ps(self):
        return round(max(self.expected_ps / 20.0, 0.05), 3)

    @property
    def settle_ps(self):
        # Eight output slews are about eleven time constants of the output node, so it ends within
        # 0.01% of its rail; 300 ps at least lets the fastest arcs' supply current tails die out.
        return round(max(8.0 * max(self.expected_ps, self.least_ps + self.expected_ps / 2.0), 300.0) + self.ramp_ps, 3)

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
                "cl": f"{self.load_ff:.6g}f", "step": f"{self.step_ps:.3f}p", "stop": f"{self.stop_ps:.3f}p",
                "vdd": f"{self.vdd:.6g}", "file": file}


def expected_slew(slew_ps, load_ff, last_load_ff, vdd, grid_vdd, target_ps=1500.0):
    """A rough output slew, from the load at which the grid's output slew reaches its target.

    It sets only the time step and the settling gap. The grid's last load is where the slowest arc
    reaches target_ps at grid_vdd, so the load term is an upper bound for every arc; the input slew's
    share and the 5 ps floor are rough fits to nand3_1 and clkinv_8 at small loads. Below grid_vdd it
    grows with the square of the supply ratio, which covers the drive lost at 1.50 V with room to
    spare. Too large costs time, and too small is caught by the settling check of the measurement.
    A cell that is slow even at the smallest load (a22oi_2, whose pull-up charges the node between
    its stacked devices first) lengthens the settling gap alone, through Run.least_ps, so that its
    fast arcs keep their fine time step.
    """
    return (0.4 * slew_ps + 5.0 + target_ps * load_ff / last_load_ff) * max(grid_vdd / vdd, 1.0) ** 2


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def _nodes(cell, ports, names):
    """Deck node of each port: inputs and outputs by `names`, supply pins on their rails' nodes."""
    return " ".join(names[port] if port in names else names[RAILS[port]] for port in ports)


def render_arc(cell, corner, pattern, timed, runs, files, header=None, netlist=None):
    """A pattern transient deck; header and netlist default to the project's models and extraction."""
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    sides = dict(pattern.sides)
    names = {pin: "in" if pin == pattern.pin else f"side_{pin}" for pin in cell.inputs}
    names |= {output: f"out_{output}" for output in cell.outputs} | {"VPWR": "vpwr", "VGND": "vgnd"}
    values = [run.values(file) for run, file in zip(runs, files)]
    return _environment.get_template("arc.sp.j2").render(
        cell=cell.full_name, pattern=pattern.key, header=(header or kit.model_header(corner, cell.kit)).rstrip(),
        netlist=str(netlist), first=values[0], runs=values, sides=[(pin, sides[pin]) for pin in cell.inputs if pin in sides],
        ports=_nodes(cell, ports, names), subckt=cell.full_name, outputs=cell.outputs, timed=timed)


def render_leakage(cell, corner, file, header=None, netlist=None):
    netlist = netlist or kit.netlist_path(cell)
    ports = kit.netlist_ports(kit.netlist_path(cell) if netlist == NETLIST else netlist, cell)
    states = []
    for index, state in enumerate(cell.states()):
        names = {pin: f"in{index}_{pin}" for pin in cell.inputs} | {output: f"out{index}_{output}" for output in cell.outputs}
        names |= {"VPWR": f"vpwr{index}", "VGND": f"vgnd{index}"}
        states.append({"index": index, "label": when_text(state), "pins": list(state.items()),
                       "ports": _nodes(cell, ports, names)})
    return _environment.get_template("leakage.sp.j2").render(
        cell=cell.full_name, header=(header or kit.model_header(corner, cell.kit)).rstrip(), netlist=str(netlist),
        states=states, subckt=cell.full_name, file=file)


class Store:
    """Raw results under build/raw/CORNER/CELL, named by the hash of what made them."""

    def __init__(self, cell, corner, build=None):
        self.cell, self.corner = cell, corner
        self.folder = Path(build or BUILD) / "raw" / corner.name / cell.name
        netlist = kit.netlist_path(cell)
        if not netlist.is_file():
            raise RunError(f"netlist {netlist} is missing: run 'ucell-droop extract' first")
        self.salt = "\n".join([ngspice.version(), kit.models_digest(corner.process, cell.kit),
                               hashlib.sha256(netlist.read_bytes()).hexdigest()])
        self.header = kit.model_header(corner, cell.kit, symbolic=True)

    def key(self, text):
        """The hash of a deck rendered without paths, with its netlist, models and ngspice."""
        return hashlib.sha256((self.salt + "\n" + text).encode()).hexdigest()[:24]

    def arc_key(self, run):
        pattern = self.cell.pattern(run.pattern)
        return self.key(render_arc(self.cell, self.corner, pattern, run.timed, [run], ["result.raw"],
                                   header=self.header, netlist=NETLIST))

    def leakage_key(self):
        return self.key(render_leakage(self.cell, self.corner, "result.raw", header=self.header, netlist=NETLIST))

    def path(self, key):
        return self.folder / f"{key}.raw"


def check_arc_result(path, run):
    """A stored transient counts only if it reads whole and reaches its stop time."""
    vectors, _ = ngspice.read_raw(path)
    ngspice.check_end(vectors, run.stop_ps * 1e-12, path.name)


def check_leakage_result(path, cell):
    vectors, _ = ngspice.read_raw(path)
    missing = [index for index, _ in enumerate(cell.states()) if f"i(vpwr{index})" not in vectors]
    if missing or len(vectors[f"i(vpwr{len(list(cell.states())) - 1})"]) != 1:
        raise RunError(f"{path.name} is not the operating point of every input state")


def _stored(store, runs, keys, log=sys.stderr):
    """The runs whose result is not in the store yet; a stored result that fails its check is removed."""
    missing, rejected = {}, []
    for run, key in zip(runs, keys):
        if key in missing:
            continue
        path = store.path(key)
        if path.is_file():
            try:
                check_arc_result(path, run)
                continue
            except RunError as error:
                rejected.append(str(error))
                path.unlink()
        missing[key] = run
    for message in rejected[:10]:
        print(f"  {store.cell.name}: stored result rejected, simulating it again: {message}", file=log, flush=True)
    if len(rejected) > 10:
        print(f"  {store.cell.name}: {len(rejected) - 10} more stored results rejected", file=log, flush=True)
    return missing, len(rejected)


def batched(missing):
    """Runs {key: run} in batches of one pattern and timed output, so one process loads the models once for many."""
    groups = {}
    for key, run in missing.items():
        groups.setdefault((run.pattern, run.timed), []).append((run, key))
    return [members[start:start + BATCH] for members in groups.values() for start in range(0, len(members), BATCH)]


def render_batch(cell, corner, batch):
    """The deck of one batch [(run, key)], each run writing KEY.raw."""
    pattern = cell.pattern(batch[0][0].pattern)
    return render_arc(cell, corner, pattern, batch[0][0].timed, [run for run, _ in batch], [f"{key}.raw" for _, key in batch])


def simulate(cell, corner, runs, workers=None, build=None, label="transients"):
    """Make sure every run has a raw file in the store. Returns the store, each run's key and the failures."""
    build = Path(build or BUILD)
    store = Store(cell, corner, build)
    store.folder.mkdir(parents=True, exist_ok=True)
    keys = [store.arc_key(run) for run in runs]
    missing, rejected = _stored(store, runs, keys)
    batches = batched(missing)

    # run every batch, one ngspice process in each worker's folder
    progress = Progress(label, cell, len(missing), len(set(keys)) - len(missing))
    failures = []

    def launch(batch, slot):
        folder = build / "runs" / f"w{slot}"
        for _, key in batch:
            (folder / f"{key}.raw").unlink(missing_ok=True)
        return ngspice.start(render_batch(cell, corner, batch), folder, cell.name)

    def collect(batch, slot, code):
        folder = build / "runs" / f"w{slot}"

        # a failed process or an error line voids the batch for the cell, whatever its arcs
        try:
            ngspice.finish(folder, cell.name, code)
        except RunError as error:
            failures.append(("", str(error)))

        # store each result that reads whole and reached its stop time
        for run, key in batch:
            produced = folder / f"{key}.raw"
            try:
                check_arc_result(produced, run)
            except RunError as error:
                failures.append((key, f"{run}: {error}"))
                continue
            os.replace(produced, store.path(key))
            progress.advance(1)

    jobs.run_all(batches, workers or len(os.sched_getaffinity(0)), launch, collect)
    progress.close()
    return store, keys, failures


def stored_or_run(cell, path, render, check, label, build=None):
    """A single stored result of a cell, checked, or its deck simulated into the store.

    render(file) gives the deck that writes file, and check(path) raises on a result that can't be used.
    """
    return stored_or_run_all(cell, [(path, render, check, label)], 1, build)[0]


def stored_or_run_all(cell, results, workers=None, build=None, progress_label=None):
    """Stored results of a cell, each checked, or its deck simulated into the store, one ngspice process
    each and as many at once as workers; results are (path, render, check, label) as for stored_or_run.
    With progress_label the runs' progress is shown under it."""
    build = Path(build or BUILD)
    missing = []
    for number, (path, _, check, _) in enumerate(results):
        if path.is_file():
            try:
                check(path)
                continue
            except RunError as error:
                print(f"  {cell.name}: stored result rejected, simulating it again: {error}", file=sys.stderr, flush=True)
                path.unlink()
        missing.append(number)
    failures = []
    progress = Progress(progress_label, cell, len(missing), len(results) - len(missing)) if progress_label else None

    def launch(number, slot):
        path, render, _, label = results[number]
        folder = build / "runs" / f"w{slot}"
        (folder / path.name).unlink(missing_ok=True)
        return ngspice.start(render(path.name), folder, f"{cell.name}_{label.replace(' ', '_')}")

    def collect(number, slot, code):
        path, _, check, label = results[number]
        folder = build / "runs" / f"w{slot}"
        try:
            ngspice.finish(folder, f"{cell.name}_{label.replace(' ', '_')}", code)
            check(folder / path.name)
        except RunError as error:
            failures.append(f"{label} run of {cell.name} failed: {error}")
            return
        path.parent.mkdir(parents=True, exist_ok=True)
        os.replace(folder / path.name, path)
        if progress:
            progress.advance(1)

    jobs.run_all(missing, min(workers or len(os.sched_getaffinity(0)), max(len(missing), 1)), launch, collect)
    if progress:
        progress.close()
    if failures:
        raise RunError("; ".join(failures))
    return [path for path, _, _, _ in results]


def simulate_leakage(cell, corner, build=None):
    store = Store(cell, corner, build)
    return stored_or_run(cell, store.path(store.leakage_key()), lambda file: render_leakage(cell, corner, file),
                         lambda path: check_leakage_result(path, cell), "leakage", build)


class Progress:
    """A bar on a terminal; elsewhere a line at the start, at every tenth of the runs and at the end."""

    WIDTH = 30

    def __init__(self, label, cell, total, cached, stream=None):
        self.label, self.cell, self.total, self.cached = label, cell, total, cached
        self.stream = stream or sys.stderr
        self.done, self.tenth = 0, 0
        self.terminal = self.stream.isatty()
        self._show()

    def _text(self):
        return f"  {self.cell.name:10s} {self.label:12s} {self.done}/{self.total} run, {self.cached} cached"

    def _show(self):
        if self.terminal:
            filled = self.WIDTH * self.done // self.total if self.total else self.WIDTH
            print(f"\r{self._text()} [{'#' * filled}{'.' * (self.WIDTH - filled)}]", end="", file=self.stream, flush=True)
        else:
            print(self._text(), file=self.stream, flush=True)

    def advance(self, count):
        self.done += count
        tenth = 10 * self.done // self.total if self.total else 10
        if self.terminal or tenth > self.tenth and self.done < self.total:
            self._show()
        self.tenth = max(self.tenth, tenth)

    def close(self):
        if self.terminal:
            self._show()
            print(file=self.stream, flush=True)
        elif self.total:
            self._show()
