"""Model currents played on the rail at the events of an ngspice ring"""

import os
import time
from pathlib import Path

import numpy as np

from . import chain, config, droop, rail, ring, store
from .errors import RunError, UsageError
from .model import Model

CASE = "far"
SETTLED_V = 1e-4
MOST_PASSES = 30
DROOP_PCT = 10.0
DROOP_V = 2e-3


def transitions(cell, manifest, events, supplies):
    """The model's transition for each ngspice event, at its stage's load and its own supply."""
    pattern = ring.ring_pattern(cell)
    output = cell.ring["output"]
    load = ring.stage_load_ff(manifest, cell)
    return [droop.Transition(event["stage"], pattern.key, output, event["input_edge"], event["t_in_ps"],
                             event["input_slew_ps"], load[pattern.output_edge(output, event["input_edge"])], vdd)
            for event, vdd in zip(events, supplies)]


def play(cell, corner, spice, model, manifest, neighbours, log=print):
    """Solve the rail under the model's currents at the ngspice ring's events until the supplies settle.

    Each event's currents are the model's corrected for its neighbours (chain.Neighbours), as the
    feedback loop places them, and its supply is taken over its own ngspice crossings. Returns the
    rail's VPWR and VGND (taps by steps), the events' supplies and the passes taken.
    """
    row = rail.build(rail.load_case(spice["case"], cell, cell.ring["stages"]), rail.ohm_per_um(cell),
                     ring.tap_capacitance_f(cell, manifest))
    events = spice["events"]
    windows = [(event["stage"], event["t_in_ps"], event["t_out_ps"]) for event in events]
    steps = int(np.ceil((max(event["t_out_ps"] for event in events) + 2 * spice["period_ps"]) / droop.STEP_PS))
    supplies = [corner.vdd] * len(events)
    for passes in range(1, MOST_PASSES + 2):
        if passes > MOST_PASSES:
            raise RunError(f"the event supplies of {cell.name} did not settle in {MOST_PASSES} passes; "
                           f"the last pass moved one by {moved * 1e3:.3g} mV")
        placed = droop.predict(model, transitions(cell, manifest, events, supplies), neighbours)
        updated, (vpwr, vgnd) = droop.run_rail(row, placed, steps, corner.vdd, windows, keep_taps=True)
        moved = float(np.max(np.abs(np.subtract(updated, supplies))))
        supplies = updated
        log(f"  pass {passes}: event supplies from {min(supplies):.4f} to {max(supplies):.4f} V, moved {moved * 1e3:.3f} mV")
        if moved <= SETTLED_V:
            break
    return vpwr, vgnd, supplies, passes


def droop_ratio(model_v, spice_v, vdd):
    """Droop error over the larger of 10% of ngspice's droop and 2 mV."""
    model_droop, spice_droop = vdd - model_v, vdd - spice_v
    return abs(model_droop - spice_droop) / max(DROOP_PCT / 100.0 * abs(spice_droop), DROOP_V)


def compare(spice, vpwr, vgnd, vdd):
    """The worst peak and mean droop error of any tap over ngspice's judged periods, with where."""
    start, stop = spice["window_ps"]
    first, last = int(start / droop.STEP_PS), int(np.ceil(stop / droop.STEP_PS))
    supply = (vpwr - vgnd)[:, first:last]
    worst = {"peak_droop_error_ratio": (0.0, ""), "mean_droop_error_ratio": (0.0, "")}
    for index, tap in enumerate(spice["taps"]):
        for name, model_v, spice_v in (("peak_droop_error_ratio", supply[index].min(), tap["min_v"]),
                                       ("mean_droop_error_ratio", supply[index].mean(), tap["mean_v"])):
            value = droop_ratio(model_v, spice_v, vdd)
            if not np.isfinite(value):
                raise RunError(f"{name} is {value} at stage {tap['stage']}")
            if not worst[name][1] or value > worst[name][0]:
                worst[name] = (value, f"stage {tap['stage']}: model droop {(vdd - model_v) * 1e3:.2f} mV, "
                                      f"ngspice {(vdd - spice_v) * 1e3:.2f} mV")
    return worst


def main(arguments, data, cells, corner):
    """The playback bench of one characterised cell on the far rail case."""
    cell = cells[arguments.cells[0].removeprefix(data["library"]["prefix"])]
    folder, header, netlist = store.bench_inputs(config.BUILD / "playback" / cell.name)
    with store.lock(folder):
        manifest, arrays = store.load_char(cell.name, corner.name)
        model = Model.load(cell.name, corner.name)
        neighbours = chain.Neighbours(cell, model, manifest, arrays)

        # run the whole ring in ngspice on the rail
        start = time.monotonic()
        spice = ring.run_spice(cell, corner, CASE, folder / "ring", f".include {header}" if header else None, netlist,
                               stages=cell.ring["stages"])
        spice_seconds = time.monotonic() - start
        middle = spice["taps"][len(spice["taps"]) // 2]
        print(f"playback {cell.name}: ngspice ring on {CASE}, period {spice['period_ps']:.1f} ps, "
              f"{len(spice['events'])} events, {spice_seconds:.1f} s; mid-row supply (stage {middle['stage']}) "
              f"{middle['min_v']:.4f} V at its lowest, {middle['mean_v']:.4f} V on average", flush=True)

        # play the model's currents at its events
        start = time.monotonic()
        vpwr, vgnd, _, passes = play(cell, corner, spice, model, manifest, neighbours,
                                     log=lambda text: print(text, flush=True))
        play_seconds = time.monotonic() - start
    worst = compare(spice, vpwr, vgnd, corner.vdd)
    for name, (value, where) in worst.items():
        print(f"worst {name.replace('_', ' ')}: {where}")
    print(f"rail solve {play_seconds:.1f} s in {passes} passes, ngspice ring {spice_seconds:.1f} s")
    for name, (value, _) in worst.items():
        print(f"{name} = {value:.6g}")
    return 0
