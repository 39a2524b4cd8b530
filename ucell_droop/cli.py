"""Command line"""

import argparse
import math
import os
import signal
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from . import char, config, jobs, kit, model, pin_load, store
from .errors import RunError, UsageError

DEFAULT_CORNER = "tt_025C_1v80"
SAMPLE_CELLS = ("nand3_1", "clkinv_8")

DESCRIPTION = """Characterise sky130_fd_sc_hd cells with ngspice and write their Liberty library.

The kit named in cells.toml ([library] kit) must be installed under $PDK_ROOT, and ngspice and
signoff must be on PATH. Every stage works in the project's build/ folder, which one run holds
at a time."""


class Interrupted(KeyboardInterrupt):
    """A Ctrl-C or SIGTERM, with the signal's number."""


class _FirstSignal:
    """Raise on the first Ctrl-C or SIGTERM of a run and let later ones pass, so that a second signal
    that comes while the first is being handled can't cut its clean-up or its one line short."""

    def __init__(self):
        self.raised = False

    def __call__(self, signum, frame):
        if self.raised:
            return
        self.raised = True
        raise Interrupted(signum)


def _chosen(names, data, cells):
    """Cells named on the command line, or the characterised cells of cells.toml."""
    chosen = []
    for name in names or data["library"]["characterised"]:
        short = name.removeprefix(data["library"]["prefix"])
        if short not in cells:
            raise UsageError(f"cell {name} is not in cells.toml")
        chosen.append(cells[short])
    return chosen


def _characterised_cells(names, data, cells):
    """Cells named on the command line (or all) that are characterised; any other is an input error."""
    chosen = _chosen(names, data, cells)
    for cell in chosen:
        if cell.name not in data["library"]["characterised"]:
            raise UsageError(f"{cell.name} is not characterised ([library] characterised of cells.toml)")
    return chosen


def _ringed(arguments, data, cells):
    """The characterised cells that a ring command takes: each one named must have a ring, and without
    names every characterised cell that has one."""
    chosen = _characterised_cells(arguments.cells, data, cells)
    for cell in chosen if arguments.cells else []:
        cell.require_ring()
    return [cell for cell in chosen if cell.ring]


def _kit(chosen, corner):
    """Check the kit and the corner's model section of each cell, before any stage starts."""
    for cell in chosen:
        kit.model_files(corner.process, cell.kit)


def _netlists(chosen):
    """Check each cell's extracted netlist, after the kit."""
    for cell in chosen:
        kit.netlist_ports(kit.netlist_path(cell), cell)


@contextmanager
def _stage_of(cell, corner):
    """A stage that fails for a cell after it has started removes the cell's characterisation and the
    corner library, so that nothing it would have rewritten is left looking current. Inputs are checked
    before a stage starts; an input error met inside one leaves the build as it was."""
    try:
        yield
    except UsageError:
        raise
    except BaseException:
        store.discard_char(cell.name, corner.name)
        store.discard(model.model_path(cell.name, corner.name), store.library_path(corner.name),
                      store.sample_path(corner.name))
        raise


def command_extract(arguments, data, cells, corner):
    # every cell's pin capacitance is measured behind the reference drivers, so their netlists come too
    chosen = _chosen(arguments.cells, data, cells)
    for cell in chosen + [cells[name] for name in pin_load.DRIVERS if cells[name] not in chosen]:
        path = kit.extract(cell)
        kit.netlist_ports(path, cell)
        print(f"extracted {cell.full_name} to {path.relative_to(config.ROOT)}")


def command_grid(arguments, data, cells, corner):
    from . import grid as grid_search
    grids = config.load_grids() if (config.ROOT / "grids.toml").exists() else {}
    chosen = _chosen(arguments.cells, data, cells)
    _kit(chosen, corner)
    for cell in chosen:
        print(f"grid search for {cell.name}", flush=True)
        grids[cell.name] = grid_search.search(cell, corner, arguments.jobs)
        grid_search.write_grids(grids)
        print(f"  {cell.name}: {len(grids[cell.name]['slew_ps'])} slews x {len(grids[cell.name]['load_ff'])} loads")


def _swept(arguments, data, cells, corner):
    """The chosen cells with their grids and the swept supplies, and their kit and netlists, all checked
    before any stage runs."""
    chosen = _chosen(arguments.cells, data, cells)
    drivers = [cells[name] for name in pin_load.DRIVERS]
    found = chosen, {cell.name: config.grid_of(cell) for cell in chosen + drivers}, config.supplies(data, corner)
    config.load_exclusions(data, cells)
    _kit(chosen, corner)
    _netlists(drivers)
    if arguments.command != "measure":
        _netlists(chosen)
    return found


def command_simulate(arguments, data, cells, corner):
    chosen, grids, supplies = _swept(arguments, data, cells, corner)
    for cell in chosen:
        start = time.monotonic()
        with _stage_of(cell, corner):
            count = char.simulate_cell(cell, corner, grids[cell.name], supplies, arguments.jobs)
        print(f"simulated {cell.name} at {corner.name}: {count} transients in {time.monotonic() - start:.0f} s")


def command_measure(arguments, data, cells, corner):
    chosen, grids, supplies = _swept(arguments, data, cells, corner)
    for cell in chosen:
        with _stage_of(cell, corner):
            manifest, _ = char.measure_cell(cell, corner, grids[cell.name], supplies)
        for failure in manifest["recorded_failures"]:
            print(f"  recorded on a declared exclusion: {failure}")
        print(f"measured {cell.name} at {corner.name}: {manifest['transients']} transients; worst CCS vector "
              f"integral {manifest['ccs_worst_miss_pct']:.2f}% from C times vdd")


def command_model(arguments, data, cells, corner):
    for cell in _chosen(arguments.cells, data, cells):
        start = time.monotonic()
        try:
            path = model.write(cell.name, corner.name)
        except BaseException:
            store.discard(model.model_path(cell.name, corner.name))
            raise
        print(f"modelled {cell.name} at {corner.name} in {time.monotonic() - start:.0f} s: {os.path.relpath(path)}")


def command_liberty(arguments, data, cells, corner):
    from . import liberty

    # the corner library holds every characterised cell; a subset goes only to a file of its own
    if arguments.cells and not arguments.output:
        raise UsageError("the corner library holds every characterised cell: "
                         "write a subset with --output FILE, or name no cells")
    chosen = _characterised_cells(arguments.cells, data, cells)
    sample = store.sample_path(corner.name)

    # a cell left out whole is written as nothing, so its store is not read, and --output refuses it
    whole = {name for name, arc in config.load_exclusions(data, cells) if arc == "*"}
    left_out = [cell.name for cell in chosen if cell.name in whole]
    if arguments.output and left_out:
        raise UsageError(f"{', '.join(left_out)} {'is' if len(left_out) == 1 else 'are'} left out of the library "
                         "whole (an [[exclude]] with arc \"*\" in cells.toml), so --output would not hold it")
    path = _output_file(arguments.output, corner) if arguments.output else store.library_path(corner.name)
    try:
        stores = {cell.name: store.load_char(cell.name, corner.name) for cell in chosen if cell.name not in whole}
        tables = {name: (manifest, store.at_supply(arrays, corner.vdd)) for name, (manifest, arrays) in stores.items()}
        try:
            liberty.write_library(list(tables.values()), corner, path)
        except OSError as error:
            if not arguments.output:
                raise
            raise UsageError(f"--output {arguments.output} can't be written ({error.strerror or error})") from None

        # the committed sample is the first two cells alone, so that it stays small as cells are added
        if not arguments.output:
            liberty.write_library([tables[name] for name in SAMPLE_CELLS if name in tables], corner, sample)
    except BaseException:
        # the corner library is the build's own; a file named by --output is left as it was
        if not arguments.output:
            store.discard(path, sample)
        raise
    print(f"wrote {os.path.relpath(path)} with {len(stores)} cells"
          + (f" ({', '.join(left_out)} left out whole in cells.toml)" if left_out else "")
          + ("" if arguments.output else f", and {os.path.relpath(sample)} with {', '.join(SAMPLE_CELLS)}"))


def _output_file(output, corner):
    """The file that `liberty --output` writes: a link's target, never the build's own libraries, in a
    folder that is writable or can be made."""
    path = Path(output).resolve()
    if path.is_dir():
        raise UsageError(f"--output names {output}, which is a folder: name a file")
    for own in (store.library_path(corner.name), store.sample_path(corner.name)):
        if path == own.resolve():
            raise UsageError(f"--output names {output}, which is the build's own library {os.path.relpath(own)}; "
                             "it always holds every characterised cell, so name another file")

    # find the nearest folder that exists; the write makes any below it
    folder = path.parent
    while not folder.exists() and folder != folder.parent:
        folder = folder.parent
    if not folder.is_dir():
        raise UsageError(f"--output {output}: {folder} is not a folder")
    if not os.access(folder, os.W_OK):
        raise UsageError(f"--output {output}: the folder {folder} is not writable")
    return path


def command_models(arguments, data, cells, corner):
    start = time.monotonic()
    for step in (command_extract, command_simulate, command_measure, command_model):
        step(arguments, data, cells, corner)
    command_liberty(argparse.Namespace(cells=[], output=None), data, cells, corner)
    print(f"models done in {time.monotonic() - start:.0f} s")


def _characterised(arguments, data, cells):
    """The one characterised cell that a bench command takes."""
    if len(arguments.cells) != 1:
        raise UsageError(f"{arguments.command} takes exactly one cell")
    (cell,) = _characterised_cells(arguments.cells, data, cells)
    return cell


def command_unseen(arguments, data, cells, corner):
    from . import unseen
    _kit([_characterised(arguments, data, cells)], corner)
    return unseen.main(arguments, data, cells, corner)


def command_probe(arguments, data, cells, corner):
    from . import probe
    arguments.cells = [cell.name for cell in _characterised_cells(arguments.cells, data, cells)]
    _kit([cells[name] for name in arguments.cells], corner)
    return probe.main(arguments, data, cells, corner)


def command_ring_spice(arguments, data, cells, corner):
    from . import ring, rail
    chosen = _ringed(arguments, data, cells)
    _kit(chosen, corner)
    if arguments.rail != ring.IDEAL:
        for cell in chosen:
            rail.load_case(arguments.rail, cell, cell.ring["stages"])
    _netlists(chosen)
    for cell in chosen:
        print(f"running the {arguments.rail} ring of {cell.name} in ngspice", flush=True)
        start = time.monotonic()
        path, found = ring.write_spice(cell, corner, arguments.rail)
        lowest = min(tap["min_v"] for tap in found["taps"])
        middle = found["taps"][len(found["taps"]) // 2]
        print(f"{cell.name} on {found['case']}: period {found['period_ps']:.1f} ps, lowest supply {lowest:.4f} V, "
              f"mean mid-row supply {middle['mean_v']:.4f} V, {time.monotonic() - start:.0f} s: {os.path.relpath(path)}")


def command_playback(arguments, data, cells, corner):
    from . import playback
    cell = _characterised(arguments, data, cells)
    cell.require_ring()
    _kit([cell], corner)
    return playback.main(arguments, data, cells, corner)


def command_ccs_path(arguments, data, cells, corner):
    from . import ccs_path
    chosen = _characterised_cells(list(ccs_path.STAGES), data, cells)
    _kit(chosen, corner)
    return ccs_path.main(arguments, data, cells, corner)


def command_chain_paths(arguments, data, cells, corner):
    from . import chain_paths
    chosen = _characterised_cells([cell.name for cell in chain_paths.cells_of(cells)], data, cells)
    _kit(chosen, corner)
    return chain_paths.main(arguments, data, cells, corner)


def command_tree_paths(arguments, data, cells, corner):
    from . import tree_paths
    chosen = _characterised_cells([tree_paths.CELL], data, cells)
    _kit(chosen, corner)
    return tree_paths.main(arguments, data, cells, corner)


def command_mapped_path(arguments, data, cells, corner):
    from . import mapped_path
    chosen = _characterised_cells([], data, cells)
    _kit(chosen, corner)
    return mapped_path.main(arguments, data, cells, corner)


def command_stage_study(arguments, data, cells, corner):
    from . import stage_study
    chosen = _ringed(arguments, data, cells)
    _kit(chosen, corner)
    _netlists(chosen)
    return stage_study.main(arguments, data, cells, corner)


def command_rings(arguments, data, cells, corner):
    from . import rail, ring, rings
    chosen = _ringed(arguments, data, cells)
    _kit(chosen, corner)

    # check the ring's options against the sweep and the rail case
    supplies = config.supplies(data, corner)
    if arguments.stages is not None and (arguments.stages % 2 == 0
                                         or not rings.FEWEST_STAGES <= arguments.stages <= rings.MOST_STAGES):
        raise UsageError(f"--stages {arguments.stages}: a ring takes an odd number of stages from "
                         f"{rings.FEWEST_STAGES} to {rings.MOST_STAGES}")
    vdd = corner.vdd if arguments.vdd is None else arguments.vdd
    if not min(supplies) - 1e-9 <= vdd <= max(supplies) + 1e-9:
        raise UsageError(f"--vdd {vdd:g}: the nominal supply must lie in the swept {min(supplies):g} to {max(supplies):g} V")
    if arguments.rail == ring.IDEAL:
        raise UsageError(f"--rail {ring.IDEAL}: the ideal case is for ring-spice only, and rings already runs "
                         f"each ring on ideal supplies beside its rail case")
    for cell in chosen:
        rail.load_case(arguments.rail, cell, arguments.stages or cell.ring["stages"])
    return rings.main(chosen, data, cells, corner, rings.Setup(arguments.stages, arguments.rail, vdd))


def command_findings(arguments, data, cells, corner):
    from . import findings
    chosen = _characterised_cells(arguments.cells, data, cells)
    _kit(chosen, corner)
    _netlists(chosen)
    for cell in chosen:
        config.grid_of(cell)
    return findings.main(chosen, corner, arguments.jobs)


def whole_number(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def supply_volts(text):
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a supply in volts")
    return value


def positive_count(text):
    """A command-line count of processes, which must be a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of processes")
    return value


# name, function, help, takes -j, holds the build folder, tools it runs
COMMANDS = (
    ("extract", command_extract, "extract the cells' layouts through signoff", False, True, ("signoff",)),
    ("grid", command_grid, "search the index grid at 1.80 V and write grids.toml", True, True, ("ngspice",)),
    ("simulate", command_simulate, "run every transient that is not in the store yet", True, True, ("ngspice",)),
    ("measure", command_measure, "measure the stored transients into build/char", False, True, ()),
    ("model", command_model, "fit the supply model of each cell into build/model", False, True, ()),
    ("liberty", command_liberty, "write the corner's Liberty library of every characterised cell", False, True, ()),
    ("models", command_models, "extract, simulate, measure, model and write the library", True, True,
     ("signoff", "ngspice")),
    ("unseen", command_unseen, "compare the written tables with direct runs at unseen points", False, False, ("ngspice",)),
    ("probe", command_probe, "judge each peak rule against direct runs at the grid's interval middles", False,
     True, ("ngspice",)),
    ("ring-spice", command_ring_spice, "run the cells' rings in ngspice on a rail case", False, True, ("ngspice",)),
    ("playback", command_playback, "play the model's currents on the far rail at the events of the ngspice ring",
     False, False, ("ngspice",)),
    ("ccs-path", command_ccs_path, "time a wired chain of the cells in OpenSTA with CCS and with NLDM, against "
     "ngspice", False, False, ("ngspice", "sta")),
    ("chain-paths", command_chain_paths, "time chains of small gates falling into clkinv_8 in OpenSTA with CCS and "
     "with NLDM, bare and wired, against ngspice", False, False, ("ngspice", "sta")),
    ("tree-paths", command_tree_paths, "time rows of clkinv_8 that each drive several clkinv_8 in OpenSTA with CCS "
     "and with NLDM, against ngspice", False, False, ("ngspice", "sta")),
    ("mapped-path", command_mapped_path, "map designs/small_alu.v onto the corner library and time its worst "
     "path, its path through the most cell kinds and its named paths in OpenSTA with CCS and with NLDM, against "
     "ngspice", False, False,
     ("yosys", "ngspice", "sta")),
    ("stage-study", command_stage_study, "time one stage of each cell's ring four ways in ngspice, against the "
     "ring", False, False, ("ngspice",)),
    ("findings", command_findings, "compare the kit's library with direct runs at its own entries and report "
     "where they disagree", True, True, ("ngspice",)),
    ("rings", command_rings, "time each cell's ring in ngspice, in the model with and without its own drop, "
     "and in OpenSTA", False, False, ("ngspice", "sta")),
)


# the bench commands, which take SIGNOFF_CORNER before --corner
BENCHES = ("unseen", "playback", "rings", "ccs-path", "chain-paths", "tree-paths", "mapped-path")


def parser(corners):
    top = argparse.ArgumentParser(prog="ucell-droop", description=DESCRIPTION,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, function, text, parallel, holds_build, tools in COMMANDS:
        sub = commands.add_parser(name, help=text, description=text)
        if name in ("unseen", "playback"):
            sub.add_argument("cells", nargs=1, metavar="CELL", help="a characterised cell")
        elif name in ("ccs-path", "chain-paths", "tree-paths", "mapped-path"):
            sub.set_defaults(cells=[])
        else:
            sub.add_argument("cells", nargs="*", metavar="CELL", help="cells (default: the characterised cells of cells.toml)")
        corner_text = f"a corner of signoff/ucell.limits.toml (default: {DEFAULT_CORNER})"
        if name in BENCHES:
            corner_text += "; SIGNOFF_CORNER, where set, comes first"
        if name != "extract":
            sub.add_argument("--corner", default=DEFAULT_CORNER, choices=sorted(corners), help=corner_text)
        else:
            sub.set_defaults(corner=DEFAULT_CORNER)
        if parallel:
            sub.add_argument("-j", "--jobs", type=positive_count, default=None,
                             help="ngspice processes at once (default: one a core that this process may use)")
        if name == "probe":
            sub.add_argument("--rules", nargs="+", metavar="RULE", help="peak rules to judge (default: every rule)")
        if name == "liberty":
            sub.add_argument("--output", metavar="FILE", help="write the named cells to FILE instead")
        if name == "ring-spice":
            sub.add_argument("--rail", default="far", metavar="CASE",
                             help="far, strapped (tests/cases/rails), a case file, or ideal (default: far)")
        if name == "rings":
            sub.add_argument("--stages", type=whole_number, default=None, metavar="N",
                             help=f"an odd number from 3 to {config.MOST_RING_STAGES} (default: the cell's bench "
                                  f"count in cells.toml)")
            sub.add_argument("--rail", default="far", metavar="CASE",
                             help="far, strapped (tests/cases/rails) or a case file (default: far)")
            sub.add_argument("--vdd", type=supply_volts, default=None, metavar="V",
                             help="the nominal supply, inside the swept supplies (default: the corner's)")
        sub.set_defaults(function=function, holds_build=holds_build, tools=tools)
    return top


def exit_code(program, function):
    """Run a command's function and map what it raises to the exit codes: 2 bad input, 1 a failed run,
    128 and the signal's number when interrupted."""
    handler = _FirstSignal()
    previous = {signum: signal.signal(signum, handler) for signum in (signal.SIGINT, signal.SIGTERM)}
    try:
        return function() or 0
    except UsageError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as error:
        signum = error.args[0] if isinstance(error, Interrupted) else signal.SIGINT
        print(f"{program}: interrupted by {signal.Signals(signum).name}; only complete results were kept",
              file=sys.stderr)
        return 128 + signum
    finally:
        # Ignore any later signal once one has ended the run, because the interpreter's own handlers
        # come back while it shuts down and would kill the process after its one line.
        for signum, before in previous.items():
            signal.signal(signum, signal.SIG_IGN if handler.raised else before)


def _run(argv):
    corners = config.load_corners()
    try:
        arguments = parser(corners).parse_args(argv)
    except SystemExit as done:
        return done.code
    corner_name = os.environ.get("SIGNOFF_CORNER") if arguments.command in BENCHES else None
    corner_name = corner_name or arguments.corner
    if corner_name not in corners:
        raise UsageError(f"corner {corner_name} is not in the specification's limits ({', '.join(corners)})")
    data, cells = config.load_cells()
    for tool in arguments.tools:
        jobs.require(tool)
    if arguments.holds_build:
        with store.lock(config.BUILD):
            return arguments.function(arguments, data, cells, corners[corner_name])
    return arguments.function(arguments, data, cells, corners[corner_name])


def main(argv=None):
    return exit_code("ucell-droop", lambda: _run(argv))


if __name__ == "__main__":
    sys.exit(main())
