"""Command line"""

import argparse
import sys
import time

from . import char, config, kit
from .errors import RunError, UsageError


def _cells(names, data, cells):
    names = names or data["library"]["characterised"]
    chosen = []
    for name in names:
        short = name.removeprefix(data["library"]["prefix"])
        if short not in cells:
            raise UsageError(f"cell {name} is not in cells.toml")
        chosen.append(cells[short])
    return chosen


def _corner(name):
    corners = config.load_corners()
    if name not in corners:
        raise UsageError(f"corner {name} is not in the specification's limits ({', '.join(corners)})")
    return corners[name]


def _grid(cell):
    grids = config.load_grids()
    if cell.name not in grids:
        raise UsageError(f"grids.toml has no grid for {cell.name}: run 'ucell-droop grid {cell.name}'")
    return grids[cell.name]


def command_extract(arguments, data, cells):
    for cell in _cells(arguments.cells, data, cells):
        path = kit.extract(cell)
        kit.netlist_ports(path, cell)
        print(f"extracted {cell.full_name} to {path.relative_to(config.ROOT)}")


def command_grid(arguments, data, cells):
    from . import grid as grid_search
    corner = _corner(arguments.corner)
    grids = config.load_grids() if (config.ROOT / "grids.toml").exists() else {}
    for cell in _cells(arguments.cells, data, cells):
        print(f"grid search for {cell.name}", flush=True)
        grids[cell.name] = grid_search.search(cell, corner, arguments.jobs)
        grid_search.write_grids(grids)
        print(f"  {cell.name}: {len(grids[cell.name]['slew_ps'])} slews x {len(grids[cell.name]['load_ff'])} loads")


def command_simulate(arguments, data, cells):
    corner = _corner(arguments.corner)
    for cell in _cells(arguments.cells, data, cells):
        start = time.monotonic()
        count = char.simulate_cell(cell, corner, _grid(cell), arguments.jobs)
        print(f"simulated {cell.name} at {corner.name}: {count} transients in {time.monotonic() - start:.0f} s")


def command_measure(arguments, data, cells):
    corner = _corner(arguments.corner)
    for cell in _cells(arguments.cells, data, cells):
        manifest, _ = char.measure_cell(cell, corner, _grid(cell))
        for failure in manifest["recorded_failures"]:
            print(f"  recorded on a declared exclusion: {failure}")
        print(f"measured {cell.name} at {corner.name}: {manifest['transients']} transients")


def command_liberty(arguments, data, cells):
    from . import liberty, measure
    corner = _corner(arguments.corner)
    stores = [measure.load_store(cell.name, corner.name) for cell in _cells(arguments.cells, data, cells)]
    path = config.ROOT / "build" / "lib" / corner.name / f"ucell_{corner.name}.lib"
    liberty.write_library(stores, corner, path)
    print(f"wrote {path.relative_to(config.ROOT)} with {len(stores)} cells")


def command_models(arguments, data, cells):
    start = time.monotonic()
    for step in (command_extract, command_simulate, command_measure, command_liberty):
        step(arguments, data, cells)
    print(f"models done in {time.monotonic() - start:.0f} s")


def command_unseen(arguments, data, cells):
    from . import unseen
    return unseen.main(arguments, data, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucell-droop", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
            ("extract", command_extract, "extract the cells' layouts through signoff"),
            ("grid", command_grid, "search the index grid at 1.80 V and write grids.toml"),
            ("simulate", command_simulate, "run every transient that is not in the store yet"),
            ("measure", command_measure, "measure the stored transients into build/char"),
            ("liberty", command_liberty, "write the corner's Liberty library"),
            ("models", command_models, "extract, simulate, measure and write the library"),
            ("unseen", command_unseen, "compare the written tables with direct runs at unseen points")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("cells", nargs="*", help="cells (default: the characterised cells of cells.toml)")
        sub.add_argument("--corner", default="tt_025C_1v80")
        sub.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: one a core)")
        sub.set_defaults(function=function)
    arguments = parser.parse_args(argv)
    try:
        data, cells = config.load_cells()
        result = arguments.function(arguments, data, cells)
    except UsageError as error:
        print(f"ucell-droop: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"ucell-droop: {error}", file=sys.stderr)
        return 1
    return result or 0


if __name__ == "__main__":
    sys.exit(main())
