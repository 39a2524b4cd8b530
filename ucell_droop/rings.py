"""Ring benches: ngspice, the model with and without its own drop, and sign-off"""

import json
import os
import time
from contextlib import ExitStack
from dataclasses import dataclass, replace
from pathlib import Path

from . import chain, droop, kit, rail, ring, sta, store
from .char import arc_name
from .config import BUILD, EDGES, MOST_RING_STAGES
from .errors import UsageError
from .model import Model

CASE = "far"
FEWEST_STAGES = 3
MOST_STAGES = MOST_RING_STAGES

# ngspice's time on a whole ring grows faster than the square of its stages (clkinv_8 strapped: 21.5 s at 11,
# 4298 s at 101)
SPICE_MOST_STAGES = 101

LIMIT_SHIFT_PCT = 2.0
LIMIT_GAP_PCT = 5.0
FIGURES = ("period_sta_ps", "period_kit_ps", "period_flat_ps", "period_droop_ps", "period_spice_ideal_ps",
           "period_spice_rail_ps", "period_error_pct", "flat_error_pct", "sta_error_pct", "droop_shift_error_pct",
           "droop_share_pct", "sdf_period_error_ps")


def last_period(result):
    """The transitions of the last judged period, from stage 1's rising input to the next."""
    rising = [transition.t_in_ps for transition in result.transitions if transition.stage == 1 and transition.edge == "rise"]
    start, stop = rising[-2], rising[-1]
    return [transition for transition in result.transitions if start <= transition.t_in_ps < stop]


def cut_slews(result):
    """Stage 1's input slew on each edge in the last period, where the loop is opened for sign-off."""
    return {transition.edge: transition.slew_ps for transition in last_period(result) if transition.stage == 1}


def stage_delays(result):
    """Each stage's delay by output edge over the last period, in ps."""
    delays = {}
    for transition in last_period(result):
        out_edge = "rise" if transition.edge == "fall" else "fall"
        delays.setdefault(transition.stage, {})[out_edge] = transition.delay_ps
    return delays


@dataclass(frozen=True)
class Setup:
    """A ring: its stage count, its rail case and its nominal supply; the benches use the defaults."""

    stages: int = None  # the cell's bench count (cells.toml) when None
    case: str = CASE
    vdd: float = None  # the corner's when None

    @property
    def name(self):
        return rail.case_name(self.case)

    def count(self, cell):
        return self.stages or cell.ring["stages"]

    def is_bench(self, corner, cells):
        return (all(self.count(cell) == cell.ring["stages"] for cell in cells) and self.name == CASE
                and self.vdd in (None, corner.vdd))


def figures(periods, sdf_period_ps=None):
    """The bench's figures from its periods; those that are not judged or printed are left out, and so
    are sign-off's where the ring is not at the library's supply and ngspice's where it has no ngspice run."""
    found = dict(periods)
    spice = "period_spice_rail_ps" in periods
    if spice:
        found["period_error_pct"] = 100.0 * abs(periods["period_droop_ps"] - periods["period_spice_rail_ps"]) / periods["period_spice_rail_ps"]
        found["flat_error_pct"] = 100.0 * abs(periods["period_flat_ps"] - periods["period_spice_ideal_ps"]) / periods["period_spice_ideal_ps"]
        shift = droop.shift_error_pct(periods["period_flat_ps"], periods["period_droop_ps"], periods["period_spice_ideal_ps"],
                                      periods["period_spice_rail_ps"], LIMIT_SHIFT_PCT)
        if shift is not None:
            found["droop_shift_error_pct"] = shift
    if "period_sta_ps" not in periods:
        return found
    if spice:
        found["sta_error_pct"] = 100.0 * abs(periods["period_sta_ps"] - periods["period_spice_ideal_ps"]) / periods["period_spice_ideal_ps"]
        share = droop.droop_share_pct(periods["period_flat_ps"], periods["period_droop_ps"], periods["period_sta_ps"],
                                      periods["period_spice_rail_ps"], LIMIT_GAP_PCT)
        if share is not None:
            found["droop_share_pct"] = share
    found["sdf_period_error_ps"] = abs(sdf_period_ps - periods["period_droop_ps"])
    return found


@dataclass
class Timing:
    """What the model needs to time one cell's ring: its store's manifest, the model, each stage's load
    and the neighbours' correction."""

    manifest: dict
    model: Model
    load: dict
    neighbours: chain.Neighbours

    @classmethod
    def load_for(cls, cell, corner_name):
        manifest, arrays = store.load_char(cell.name, corner_name)
        model = Model.load(cell.name, corner_name)
        return cls(manifest, model, ring.stage_load_ff(manifest, cell), chain.Neighbours(cell, model, manifest, arrays))

    def row(self, cell, case, stages):
        """The rail of a ring on a case, each tap with the stage's supply capacitance."""
        return rail.build(rail.load_case(case, cell, stages), rail.ohm_per_um(cell),
                          ring.tap_capacitance_f(cell, self.manifest))


def left_out_ring_arcs(cell, manifest):
    """The arcs of the ring's stage that cells.toml leaves out of the library, which sign-off can't time."""
    pattern = ring.ring_pattern(cell)
    arcs = [arc_name(pattern, cell.ring["output"], edge) for edge in EDGES]
    return [arc for arc in arcs if arc in manifest["excluded_arcs"]]


def run(cell, corner, folder, header=None, netlist=None, log=print, setup=Setup()):
    """Every figure of one cell's ring, and the files it wrote in folder. Sign-off's figures are left out
    where the ring's supply is not the library's, and ngspice's where the ring has more than SPICE_MOST_STAGES.

    The model runs first, so that a ring whose loop leaves the swept supplies fails before ngspice starts."""
    folder = Path(folder)
    library_vdd = corner.vdd
    corner = replace(corner, vdd=setup.vdd or corner.vdd)
    timing = Timing.load_for(cell, corner.name)
    periods, seconds = {}, {}
    stages = setup.count(cell)

    # time the model on ideal supplies, then with its own drop on the rail
    flat = droop.flat(timing.model, cell, timing.load, corner.vdd, stages, timing.neighbours)
    row = timing.row(cell, setup.case, stages)
    start = time.monotonic()
    log(f"feedback loop of {cell.name} on {setup.name}")
    result = droop.loop(timing.model, cell, timing.load, corner.vdd, row, log=log, stages=stages,
                        neighbours=timing.neighbours)
    seconds["loop"] = time.monotonic() - start
    periods["period_flat_ps"], periods["period_droop_ps"] = flat.period_ps, result.period_ps

    # run the whole ring in ngspice on ideal supplies and on the rail
    if stages > SPICE_MOST_STAGES:
        log(f"no ngspice reference for {cell.name}: ngspice runs rings of at most {SPICE_MOST_STAGES} stages, "
            f"and this one has {stages}")
    else:
        for case, name in ((ring.IDEAL, "period_spice_ideal_ps"), (setup.case, "period_spice_rail_ps")):
            start = time.monotonic()
            label = rail.case_name(case)
            log(f"ngspice ring of {cell.name} on {label}, {stages} stages at {corner.vdd:g} V")
            periods[name] = ring.run_spice(cell, corner, case, folder / f"spice_{label}", header, netlist, log,
                                           stages)["period_ps"]
            seconds[label] = time.monotonic() - start

    if abs(corner.vdd - library_vdd) > 1e-9:
        log(f"the ring runs at {corner.vdd:g} V and the library at {library_vdd:g} V, so it is not signed off")
        return figures(periods), seconds, None
    if "*" in timing.manifest["excluded_arcs"]:
        log(f"{cell.name} is left out of the library, so its ring is not signed off")
        return figures(periods), seconds, None
    left_out = left_out_ring_arcs(cell, timing.manifest)
    if left_out:
        log(f"the ring's arc {', '.join(left_out)} is left out of the library, so the ring is not signed off")
        return figures(periods), seconds, None

    # sign-off with the written library and with the kit's, then the converged delays as SDF
    slews = cut_slews(flat)
    library = store.library_path(corner.name)
    periods["period_sta_ps"], _, _ = sta.period(cell, library, slews, folder / "sta", stages=stages)
    periods["period_kit_ps"], _, _ = sta.period(cell, kit.kit_liberty(cell, corner.name), slews, folder / "sta_kit",
                                                stages=stages)
    sdf = sta.write_sdf(cell, stage_delays(result), folder / f"{cell.name}_{setup.name}.sdf")
    sdf_period, _, _ = sta.period(cell, library, cut_slews(result), folder / "sta_sdf", sdf, stages=stages)
    return figures(periods, sdf_period), seconds, sdf


def report_lines(cell, found, seconds, setup=Setup()):
    """The report's rows of one cell: its periods and where its gap to sign-off comes from."""
    case = setup.name
    stages = setup.count(cell)
    modelled = found["period_droop_ps"] - found["period_flat_ps"]

    # give a ring past ngspice's limit the model and sign-off alone
    if stages > SPICE_MOST_STAGES:
        lines = [f"{cell.name}: no ngspice reference, because ngspice runs rings of at most {SPICE_MOST_STAGES} "
                 f"stages and this one has {stages}",
                 f"  model: {found['period_flat_ps']:.1f} ps on ideal supplies, {found['period_droop_ps']:.1f} ps with "
                 f"its own drop on the {case} rail ({modelled:+.1f} ps); loop {seconds['loop']:.1f} s"]
        if "period_sta_ps" in found:
            lines.append(f"  sign-off with the kit's library {found['period_kit_ps']:.1f} ps, with ucell-droop's "
                         f"{found['period_sta_ps']:.1f} ps")
        return lines

    own = found["period_spice_rail_ps"] - found["period_spice_ideal_ps"]
    lines = [f"{cell.name}: ngspice {found['period_spice_ideal_ps']:.1f} ps on ideal supplies and "
             f"{found['period_spice_rail_ps']:.1f} ps on the {case} rail"
             + (f"; sign-off with the kit's library {found['period_kit_ps']:.1f} ps, with ucell-droop's "
                f"{found['period_sta_ps']:.1f} ps" if "period_sta_ps" in found else "")]
    if "period_kit_ps" in found:
        kit_gap = found["period_spice_rail_ps"] - found["period_kit_ps"]
        library = found["period_spice_ideal_ps"] - found["period_kit_ps"]
        lines.append(f"  gap to sign-off with the kit's library: {kit_gap:+.1f} ps, of which the library's own error "
                     f"{library:+.1f} ps and the cells' own drop {own:+.1f} ps in ngspice ({modelled:+.1f} ps in the model)")
    else:
        lines.append(f"  the cells' own drop: {own:+.1f} ps in ngspice, {modelled:+.1f} ps in the model")
    lines.append(f"  model: {found['period_flat_ps']:.1f} ps on ideal supplies, {found['period_droop_ps']:.1f} ps with its "
                 f"own drop; loop {seconds['loop']:.1f} s against {seconds[case]:.1f} s for the ngspice ring "
                 f"({seconds['loop'] / seconds[case]:.2f} of it)")
    if "droop_share_pct" in found:
        lines.append(f"  the model gives the cells' own drop {found['droop_share_pct']:.1f}% of the gap between "
                     f"ngspice on the rail and sign-off with ucell-droop's library")
    elif "period_sta_ps" in found:
        lines.append(f"  the gap between ngspice on the rail and sign-off with ucell-droop's library is within "
                     f"{LIMIT_GAP_PCT:g}% of the period, so no share of it is given")
    if "droop_shift_error_pct" not in found:
        lines.append(f"  the drop moves the ngspice period by no more than {LIMIT_SHIFT_PCT:g}%, so the model's "
                     f"shift is not judged")
    return lines


def _stem(cell_name, setup, stages=None):
    return cell_name if setup == Setup() else f"{cell_name}_{setup.stages or stages}_{setup.name}_{setup.vdd:g}V"


def result_path(cell_name, build=None, setup=Setup(), stages=None):
    """The bench's result, build/ring/CELL.json, or a user's ring's, CELL_STAGES_CASE_VDDV.json; stages is the
    cell's bench count, which a user's ring without a count of its own takes."""
    return Path(build or BUILD) / "ring" / f"{_stem(cell_name, setup, stages)}.json"


def sdf_path(cell_name, build=None, setup=Setup(), stages=None):
    stem = f"{cell_name}_{CASE}" if setup == Setup() else _stem(cell_name, setup, stages)
    return Path(build or BUILD) / "sdf" / f"{stem}.sdf"


def report_path(build=None):
    return Path(build or BUILD) / "reports" / "rings.txt"


def stored_lines(cell, build=None):
    """The report's rows of a cell from its last stored result, or a row that says why there is none."""
    path = result_path(cell.name, build)
    if not path.is_file():
        return [f"{cell.name}: no current result; its last ring bench failed or was never run "
                f"('ucell-droop rings {cell.name}')"]
    try:
        found = json.loads(path.read_text())
        return report_lines(cell, {name: found[name] for name in found if name != "seconds"}, found["seconds"])
    except (ValueError, KeyError, TypeError, ZeroDivisionError) as error:
        return [f"{cell.name}: {path} can't be read ({error!r}); run 'ucell-droop rings {cell.name}' again"]


def write_report(data, cells, build=None):
    """The report of every characterised cell's last stored result, as the corner library holds every cell."""
    report = []
    for name in data["library"]["characterised"]:
        cell = cells[name.removeprefix(data["library"]["prefix"])]
        if cell.ring:
            report += stored_lines(cell, build)
    text = "\n".join(["Ring periods and where the gap to sign-off comes from (ucell-droop rings)", ""] + report) + "\n"
    store.write_atomic(report_path(build), lambda temporary: temporary.write_text(text))


def main(chosen, data, cells, corner, setup=Setup()):
    """The ring bench of one cell (under signoff), or of every chosen cell with the report (make rings).

    A cell whose bench fails or is interrupted loses its stored result and SDF, and the report marks it;
    an input error keeps them. A user's ring (setup other than the bench's) keeps its own result and SDF
    and leaves the report.
    """
    if setup.is_bench(corner, chosen):
        setup = Setup()
    elif setup.vdd is None:
        setup = replace(setup, vdd=corner.vdd)
    bench = bool(os.environ.get("SIGNOFF_DIR"))
    if bench and len(chosen) != 1:
        raise UsageError("a ring bench takes exactly one cell")
    folders = {cell.name: store.bench_inputs(BUILD / "rings" / Path(result_path(cell.name, setup=setup,
                                                                             stages=cell.ring["stages"])).stem)
               for cell in chosen}
    for cell in chosen:
        kit.netlist_ports(folders[cell.name][2] or kit.netlist_path(cell), cell)
    report = not bench and setup == Setup()

    # hold every chosen cell's run folder first, so that a second run is refused before anything starts
    with ExitStack() as held:
        for folder, _, _ in folders.values():
            held.enter_context(store.lock(folder))
        for number, cell in enumerate(chosen):
            folder, header, netlist = folders[cell.name]
            outputs = (result_path(cell.name, setup=setup, stages=cell.ring["stages"]),
                       sdf_path(cell.name, setup=setup, stages=cell.ring["stages"]))
            try:
                found, seconds, sdf = run(cell, corner, folder, f".include {header}" if header else None, netlist,
                                          log=lambda text: print(text, flush=True), setup=setup)
                if not bench:
                    # a ring that is not signed off has no SDF, and an older one must not look current
                    if sdf is None:
                        store.discard(outputs[1])
                    else:
                        store.write_atomic(outputs[1], lambda temporary: temporary.write_text(sdf.read_text()))
                    store.write_atomic(outputs[0], lambda temporary: temporary.write_text(
                        json.dumps(found | {"seconds": seconds}, indent=1) + "\n"))
            except UsageError:
                # an input error keeps the cell's results; the report takes in the cells done before it
                if report and number:
                    write_report(data, cells)
                raise
            except BaseException:
                if not bench:
                    store.discard(*outputs)
                    if report:
                        write_report(data, cells)
                raise
            for line in report_lines(cell, found, seconds, setup):
                print(line)
            for name in FIGURES:
                if name in found:
                    print(f"{name} = {found[name]:.6g}")
    if report:
        write_report(data, cells)
    return 0
