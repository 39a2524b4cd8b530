"""Characterisation of a cell on its committed grid"""

import numpy as np

from . import ccs, chain, config, kit, measure, pin_load, ring, simulate, store, supply_cap
from .errors import RunError
from .grid import settle_floor
from .model import sub_loads, sub_slews

REFERENCE_SLEW_PS = 50.0


def exclusions():
    """Declared exclusions of cells.toml: {(cell, arc): entry}."""
    data, cells = config.load_cells()
    return config.load_exclusions(data, cells)


def arc_name(pattern, output, input_edge):
    return f"{pattern.pin}-{output}/{pattern.output_edge(output, input_edge)}"


def held_points(grid, corner, vdd):
    """The slews and loads run at a supply: the whole grid at the corner's own, the sub-grid elsewhere."""
    slews, loads = list(grid["slew_ps"]), list(grid["load_ff"])
    if abs(vdd - corner.vdd) < 1e-9:
        return slews, loads
    return [slews[index] for index in sub_slews(len(slews))], [loads[index] for index in sub_loads(len(loads))]


def open_patterns(cell):
    """The patterns that switch more than one output, each of which also runs with every output open."""
    return [pattern for pattern in cell.patterns if len(pattern.outputs) > 1]


def plan(cell, grid, corner, supplies):
    """Every transient of a cell at every supply: switching patterns on the grid, quiet transitions along
    slew, each on the whole grid at the corner's supply and on the sub-grid at the others.

    A pattern that switches two outputs runs once for each timed output with the other open, and once
    along slew with both open (second review case 2): the open run is what the two loaded runs count
    twice, so that their sum less it is the pattern's current with both outputs loaded."""
    loads, least = grid["load_ff"], settle_floor(grid)
    runs = []
    for vdd in supplies:
        held_slews, held_loads = held_points(grid, corner, vdd)
        for pattern in cell.patterns:
            for output, _ in pattern.outputs:
                for slew in held_slews:
                    for load in held_loads:
                        runs.append(timed_run(pattern.key, output, slew, load, vdd, loads, corner, least))
        for pattern in cell.quiet + open_patterns(cell):
            runs.extend(quiet_run(pattern.key, slew, vdd, loads, corner, least) for slew in held_slews)
    return runs


def timed_run(pattern_key, output, slew, load, vdd, loads, corner, least=0.0):
    """A pattern transient with the output loaded; the grid was searched at the corner's supply."""
    expected = simulate.expected_slew(slew, load, loads[-1], vdd, corner.vdd)
    return simulate.Run(pattern_key, output, slew, load, expected, vdd, least * max(corner.vdd / vdd, 1.0) ** 2)


def quiet_run(pattern_key, slew, vdd, loads, corner, least=0.0):
    """A transition along slew with every output open: a quiet transition, or the open run of a pattern
    that switches two outputs. The grid's first load stands in the run's record and loads nothing."""
    expected = simulate.expected_slew(slew, 0.0, loads[-1], vdd, corner.vdd) + 20.0
    return simulate.Run(pattern_key, "", slew, loads[0], expected, vdd, least * max(corner.vdd / vdd, 1.0) ** 2)


def reference_slew(slews):
    return min(slews, key=lambda slew: abs(np.log(slew / REFERENCE_SLEW_PS)))


CHAIN_LOAD_FF = 10.0


def chain_window(cell, corner, grid, build=None):
    """The chain's times (chain.window), from the ring stage's slower delay at the grid's slew nearest
    50 ps and load nearest 10 fF at the corner's supply, measured from its stored run: fa_1's stage is
    several times slower than the others', and a chain timed for them has not passed its stages when
    the next edge comes."""
    pattern = ring.ring_pattern(cell)
    loads = grid["load_ff"]
    load = min(loads, key=lambda value: abs(np.log(value / CHAIN_LOAD_FF)))
    run = timed_run(pattern.key, cell.ring["output"], reference_slew(list(grid["slew_ps"])), load, corner.vdd, loads,
                    corner, settle_floor(grid))
    raw = simulate.Store(cell, corner, build)
    path = raw.path(raw.arc_key(run))
    if not path.is_file():
        raise RunError(f"no raw result of {cell.name} {run.pattern} at {run.slew_ps:g} ps and {load:g} fF, which "
                       f"times its chain: run 'ucell-droop simulate' first")
    edges = measure.measure_run(path, run, cell)
    return chain.window(max(edge.delay for edge in edges.values()) * 1e12)


def reference_drivers():
    """The cells whose ring stages drive every input pin whose capacitance is measured (pin_load.DRIVERS)."""
    _, cells = config.load_cells()
    return [cells[name] for name in pin_load.DRIVERS]


def driver_runs(driver, corner):
    """The driver's own pattern transients at its grid slew nearest 50 ps and every grid load at the corner's
    supply, which its characterisation holds too."""
    grid = config.grid_of(driver)
    pattern = ring.ring_pattern(driver)
    slew = driver_slew(driver)
    return [timed_run(pattern.key, driver.ring["output"], slew, load, corner.vdd, grid["load_ff"], corner, settle_floor(grid))
            for load in grid["load_ff"]]


def driver_rows(driver, corner, build=None):
    """The driver's delay and output slew in ps at each grid load, by input edge: {edge: (loads, delays, slews)}."""
    runs = driver_runs(driver, corner)
    raw = simulate.Store(driver, corner, build)
    found = {edge: ([], [], []) for edge in config.EDGES}
    for run in runs:
        path = raw.path(raw.arc_key(run))
        if not path.is_file():
            raise RunError(f"no raw result of the reference driver {driver.name} at {run.slew_ps:g} ps and "
                           f"{run.load_ff:g} fF: run 'ucell-droop simulate' first")
        for edge, measured in measure.measure_run(path, run, driver).items():
            for values, value in zip(found[edge], (run.load_ff, measured.delay * 1e12, measured.slew * 1e12)):
                values.append(value)
    return found


def driver_slew(driver):
    return reference_slew(list(config.grid_of(driver)["slew_ps"]))


def pin_times(grid):
    """The pin load decks' times behind each reference driver, {name: Times}, from the driver's input slew and
    the receiver's settling floor."""
    return {driver.name: pin_load.times(driver_slew(driver), settle_floor(grid)) for driver in reference_drivers()}


def pin_charges(cell, corner, grid, build=None):
    """Each timed pattern's pin charge in fC on each edge at the grid slew nearest 50 ps and the first load at
    the corner's supply, from its stored run: {(pattern key, output): [rise, fall]}."""
    raw = simulate.Store(cell, corner, build)
    slew, loads = reference_slew(list(grid["slew_ps"])), grid["load_ff"]
    found = {}
    for pattern, timed in pin_load.timed_outputs(cell):
        run = timed_run(pattern.key, timed, slew, loads[0], corner.vdd, loads, corner, settle_floor(grid))
        path = raw.path(raw.arc_key(run))
        if not path.is_file():
            raise RunError(f"no raw result of {cell.name} {pattern.key} at {slew:g} ps and {loads[0]:g} fF, whose pin "
                           f"charge sets its heavy pin load: run 'ucell-droop simulate' first")
        edges = measure.measure_run(path, run, cell)
        found[(pattern.key, timed)] = [edges[edge].q_pin * 1e15 for edge in config.EDGES]
    return found


def excluded_point(cell, pattern, run, excluded):
    """Whether every arc that a run measures is declared left out; an open run of a pattern that switches
    two outputs serves the arcs of both."""
    outputs = [run.timed] if run.timed else [output for output, _ in pattern.outputs]
    arcs = [arc_name(pattern, output, edge) for output in outputs for edge in ("rise", "fall")] or [f"{pattern.pin}/quiet"]
    return (cell.name, "*") in excluded or all((cell.name, arc) in excluded for arc in arcs)


def simulate_cell(cell, corner, grid, supplies, workers=None, build=None, excluded=None):
    """Run every transient and the leakage deck. Failed runs of included arcs raise after all have run."""
    excluded = exclusions() if excluded is None else excluded
    runs = plan(cell, grid, corner, supplies)
    _, keys, failures = simulate.simulate(cell, corner, runs, workers, build)
    simulate.simulate_leakage(cell, corner, build)
    supply_cap.simulate(cell, corner, build)
    for driver in reference_drivers():
        _, _, failures_of_driver = simulate.simulate(driver, corner, driver_runs(driver, corner), workers, build, label="driver")
        if failures_of_driver:
            raise RunError(f"{len(failures_of_driver)} transient(s) of the reference driver {driver.name} failed:\n  "
                           + "\n  ".join(message for _, message in failures_of_driver[:20]))
    heavy = pin_load.heavy_loads(cell, pin_charges(cell, corner, grid, build), grid["load_ff"], corner.vdd)
    pin_load.simulate(cell, corner, heavy, grid["load_ff"][0], pin_times(grid), workers, build)
    if cell.ring:
        chain.simulate(cell, corner, supplies, workers, build, chain_window(cell, corner, grid, build))
    by_key = dict(zip(keys, runs))
    fatal = [message for key, message in failures
             if not key or not excluded_point(cell, cell.pattern(by_key[key].pattern), by_key[key], excluded)]
    if fatal:
        raise RunError(f"{len(fatal)} transient(s) of {cell.name} failed on included arcs:\n  " + "\n  ".join(fatal[:20]))
    return len(runs)


def measure_cell(cell, corner, grid, supplies, build=None, excluded=None):
    """Measure a cell from the raw results already in the store, and save its characterisation."""
    excluded = exclusions() if excluded is None else excluded
    runs = plan(cell, grid, corner, supplies)
    raw = simulate.Store(cell, corner, build)
    paths = [raw.path(raw.arc_key(run)) for run in runs]
    failures = [None if path.is_file() else "no raw result (the run failed or was never made)" for path in paths]
    leakage_path = raw.path(raw.leakage_key())
    if not leakage_path.is_file():
        raise RunError(f"no raw leakage result for {cell.name}: run 'ucell-droop simulate' first")
    manifest, arrays = assemble(cell, corner, grid, supplies, runs, paths, failures, leakage_path, excluded)
    supply_step = supply_cap.stored(cell, corner, build)
    if not supply_step.is_file():
        raise RunError(f"no raw supply step for {cell.name}: run 'ucell-droop simulate' first")
    manifest["supply_cap_ff"] = supply_cap.measure(supply_step, cell, corner.vdd)

    # each input pin's capacitance behind the reference drivers
    tables = store.at_supply(arrays, corner.vdd)
    heavy = pin_load.heavy_loads(cell, pin_charges(cell, corner, grid, build), grid["load_ff"], corner.vdd)
    rows = {driver.name: driver_rows(driver, corner, build) for driver in reference_drivers()}
    print(f"pin capacitance of {cell.name} behind {', '.join(situation.name for situation in pin_load.SITUATIONS)}",
          flush=True)
    manifest["pin_capacitance_ff"] = pin_load.measure_cell(cell, corner, tables, grid["load_ff"][0], heavy,
                                                           pin_times(grid), rows, build)
    weak = config.get_cell(pin_load.SITUATIONS[0].driver)
    manifest["reference_point"] = {"slew_ps": float(driver_slew(weak)), "load_ff": float(grid["load_ff"][0])}

    if cell.ring:
        measure_chains(cell, corner, grid, supplies, arrays, build)
    manifest["excluded_arcs"] = sorted(arc for name, arc in excluded if name == cell.name)
    manifest["ccs_worst_miss_pct"] = ccs_worst_miss(arrays, supplies, corner.vdd)
    manifest["transients"] = len(runs)
    store.save_char(cell, corner, manifest, arrays, build)
    return manifest, arrays


def measure_chains(cell, corner, grid, supplies, arrays, build=None):
    """The ring stage in a chain of its own kind, at every supply, into the store's arrays."""
    pattern = ring.ring_pattern(cell)
    times = chain_window(cell, corner, grid, build)
    for index, vdd in enumerate(supplies):
        path = chain.stored(cell, corner, vdd, build, times)
        if not path.is_file():
            raise RunError(f"no raw chain of {cell.name} at {vdd:g} V: run 'ucell-droop simulate' first")
        for edge, figures in chain.measure_chain(path, cell, vdd, times).items():
            for quantity, value in figures.items():
                key = store.table_key(pattern.key, cell.ring["output"], edge, quantity)
                arrays.setdefault(key, np.full((len(supplies),) + np.shape(value), np.nan))[index] = value


def ccs_worst_miss(arrays, supplies, vdd):
    """The largest miss of any stored CCS vector's integral against C times vdd, in per cent."""
    index = store.supply_index(supplies, vdd)
    worst = 0.0
    for name, times in arrays.items():
        if not name.endswith("|ccs_time_ps"):
            continue
        currents = arrays[name.replace("|ccs_time_ps", "|ccs_current_ua")]
        for i, j in np.ndindex(times.shape[1:3]):
            kept = np.isfinite(times[index, i, j])
            if kept.any():
                charge = abs(np.trapezoid(currents[index, i, j][kept], times[index, i, j][kept])) * 1e-3  # fC
                worst = max(worst, 100.0 * abs(charge / (arrays["load_ff"][j] * vdd) - 1.0))
    return worst


def assemble(cell, corner, grid, supplies, runs, paths, failures, leakage_path, excluded):
    """Measure every run into the store's arrays, applying the exclusion rule.

    Each table has a leading supply axis, then input slew, then load (one for a quiet transition).
    """
    slews, loads, supplies = np.array(grid["slew_ps"]), np.array(grid["load_ff"]), np.array(supplies, float)
    nominal = store.supply_index(supplies, corner.vdd)
    arrays = {"supply_v": supplies, "slew_ps": slews, "load_ff": loads}
    recorded, errors = [], []

    def table(name, shape):
        if name not in arrays:
            arrays[name] = np.full(shape, np.nan)
        return arrays[name]

    for run, path, failure in zip(runs, paths, failures):
        pattern = cell.pattern(run.pattern)
        k = store.supply_index(supplies, run.vdd)
        i = int(np.flatnonzero(slews == run.slew_ps)[0])
        j = int(np.flatnonzero(loads == run.load_ff)[0]) if run.timed else 0
        shape = (len(supplies), len(slews), len(loads) if run.timed else 1)
        try:
            if failure:
                raise RunError(failure)
            edges = measure.measure_run(path, run, cell, vectors_too=k == nominal)
        except RunError as error:
            kind = "(open)" if pattern.outputs else "(quiet)"
            point = (f"{cell.name} {run.pattern} {run.timed or kind} at {run.slew_ps:.4g} ps, "
                     f"{run.load_ff:.4g} fF, {run.vdd:.3g} V")
            if excluded_point(cell, pattern, run, excluded):
                recorded.append(f"{point}: {error}")
                continue
            errors.append(f"{point}: {error}")
            continue
        for edge, measured in edges.items():
            rising_output = bool(run.timed) and pattern.output_edge(run.timed, edge) == "rise"
            vdd = run.vdd
            energy = vdd * measured.q_vpwr - (run.load_ff * 1e-15 * vdd * vdd if rising_output else 0.0)
            figures = {"q_vpwr_fc": measured.q_vpwr * 1e15, "q_vgnd_fc": measured.q_vgnd * 1e15,
                       "q_pin_fc": measured.q_pin * 1e15, "energy_fj": energy * 1e15}
            if run.timed:
                figures |= {"delay_ps": measured.delay * 1e12, "slew_ps": measured.slew * 1e12}
            waveforms = {"i_vpwr_ua": measured.i_vpwr * 1e6, "i_vgnd_ua": measured.i_vgnd * 1e6,
                         "span_ps": np.array(measured.span) * 1e12}
            figures |= {"receiver1_ff": measured.receiver[0] * 1e15, "receiver2_ff": measured.receiver[1] * 1e15}
            for quantity, value in figures.items():
                table(store.table_key(pattern.key, run.timed, edge, quantity), shape)[k, i, j] = value
            for quantity, value in waveforms.items():
                table(store.table_key(pattern.key, run.timed, edge, quantity), shape + (len(value),))[k, i, j] = value

            # keep the CCS vector, its unused points left as NaN
            if measured.vector is not None:
                count = len(measured.vector.time_s)
                for quantity, value in (("ccs_time_ps", measured.vector.time_s * 1e12),
                                        ("ccs_current_ua", measured.vector.current_a * 1e6)):
                    table(store.table_key(pattern.key, run.timed, edge, quantity), shape + (ccs.MOST_POINTS,))[k, i, j, :count] = value
    if errors:
        raise RunError(f"{len(errors)} point(s) of {cell.name} failed; nothing is written for them:\n  " + "\n  ".join(errors[:20]))

    # leakage at the corner's own supply
    vdd = corner.vdd
    states = list(cell.states())
    leakage = measure.measure_leakage(leakage_path, vdd, states)
    arrays["leakage_nw"] = np.array(leakage) * 1e9

    manifest = {
        "generated_by": "ucell-droop measure",
        "cell": cell.name, "full_name": cell.full_name, "corner": corner.name, "process": corner.process,
        "vdd": vdd, "supplies_v": [float(value) for value in supplies], "temp": corner.temp, "area_um2": kit.cell_area(cell),
        "inputs": cell.inputs, "outputs": cell.outputs, "function": cell.function,
        "patterns": [{"key": p.key, "pin": p.pin, "sides": dict(p.sides), "outputs": dict(p.outputs)} for p in cell.patterns],
        "quiet": [{"key": p.key, "pin": p.pin, "sides": dict(p.sides)} for p in cell.quiet],
        "open": [p.key for p in open_patterns(cell)],
        "states": [state for state in states],
        "recorded_failures": recorded,
        "sub_grid": {"whole_grid_v": [vdd], "slew_index": sub_slews(len(slews)), "load_index": sub_loads(len(loads))},
        "time_base": measure.TIME_BASE,
    }
    return manifest, arrays
