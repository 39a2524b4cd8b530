"""One ring stage timed four ways in ngspice, against the ring itself"""

from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, ring, simulate, store
from .errors import RunError
from .tables import bilinear

# input shape and load of each way
WAYS = (("ramp", "pin"), ("ring", "pin"), ("ramp", "stage"), ("ring", "stage"))
STAGE = 6
START_PS = 100.0


def _edges(found, stage):
    """The stage's last judged event of each input edge in the ngspice ring."""
    start, stop = found["window_ps"]
    events = {}
    for event in found["events"]:
        if event["stage"] == stage and start <= event["t_in_ps"] <= stop:
            events[event["input_edge"]] = event
    if set(events) != {"rise", "fall"}:
        raise RunError(f"the ring has no judged rise and fall at stage {stage}")
    return events


def captured(time, value, event):
    """The ring's waveform at the stage's input around one event, from two full ramps before its 50%
    crossing to its output's crossing and four full ramps more, as (ps from its start, V)."""
    ramp = event["input_slew_ps"] / 0.6
    first, last = event["t_in_ps"] - 2.0 * ramp, event["t_out_ps"] + 4.0 * ramp
    inside = (time * 1e12 >= first) & (time * 1e12 <= last)
    return time[inside] * 1e12 - first, value[inside]


def source(way, wave, event, vdd):
    """The PWL text of the stage's input: the ring's waveform or a ramp with its 20-80% slew, either of
    them placed so that its 50% crossing comes at the same time, START_PS after a flat start."""
    rising = event["input_edge"] == "rise"
    times, values = wave
    middle = measure.crossing(times, values, 0.5 * vdd, rising)
    if way == "ramp":
        ramp = event["input_slew_ps"] / 0.6
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        times = np.array([0.0, middle - ramp / 2.0, middle + ramp / 2.0, times[-1]])
        values = np.array([low, low, high, high])
    points = [(0.0, values[0])] + [(START_PS + moment, value) for moment, value in zip(times, values)]
    return " ".join(f"{moment:.4f}p {value:.6f}" for moment, value in points), START_PS + middle


def ports(cell, netlist, nodes):
    """A stage's ports with its ring input and output on the given nodes."""
    return ring.stage_ports(cell, kit.netlist_ports(netlist, cell), *nodes)


def stage_delay(cell, corner, folder, way, load, wave, event, header, netlist, load_ff):
    """The stage's delay in ngspice, in ps, for one input shape and load."""
    text_source, moment = source(way, wave, event, corner.vdd)
    out_edge = ring.ring_pattern(cell).output_edge(cell.ring["output"], event["input_edge"])
    next_edge = "fall" if out_edge == "rise" else "rise"
    step = max(event["output_slew_ps"] / 40.0, 0.05)
    text = simulate._environment.get_template("stage.sp.j2").render(
        cell=cell.full_name, way=f"{way} input into the {load}", header=header.rstrip(), netlist=str(netlist),
        source=text_source, stage_ports=ports(cell, netlist, ("in", "out")), subckt=cell.full_name,
        next_ports=ports(cell, netlist, ("out", "next")) if load == "stage" else "",
        next_load=f"{load_ff[next_edge]:.6g}f", load=f"{load_ff[out_edge]:.6g}f", step=f"{step:.4g}p",
        stop=f"{START_PS + wave[0][-1] + 200.0:.6g}p", file="stage.raw")
    name = f"{event['input_edge']}_{way}_{load}"
    run_folder = Path(folder) / name
    ngspice.run(text, run_folder, "stage")
    vectors, _ = ngspice.read_raw(run_folder / "stage.raw")
    rising = event["input_edge"] == "rise"
    t_in = measure.crossing(vectors["time"], vectors["v(in)"], 0.5 * corner.vdd, rising)
    t_out = measure.crossing(vectors["time"], vectors["v(out)"], 0.5 * corner.vdd, out_edge == "rise", t_in - 50e-12)
    if abs(t_in * 1e12 - moment) > 1.0:
        raise RunError(f"{cell.name} {name}: the input crosses 50% at {t_in * 1e12:.2f} ps, not {moment:.2f} ps")
    return (t_out - t_in) * 1e12


def study(cell, corner, folder, header=None, netlist=None):
    """The stage's delay by input edge: in the ring, from the tables, and in each of the four ways."""
    folder = Path(folder)
    header = header or kit.model_header(corner, cell.kit)
    netlist = netlist or kit.netlist_path(cell)
    manifest, arrays = store.load_char(cell.name, corner.name)
    tables = store.at_supply(arrays, corner.vdd)
    load_ff = ring.stage_load_ff(manifest, cell)
    found = ring.run_spice(cell, corner, ring.IDEAL, folder / "ring", header, netlist)
    vectors, _ = ngspice.read_raw(folder / "ring" / "ring.raw")
    node = vectors[f"v(s{STAGE - 1})"]
    pattern = ring.ring_pattern(cell)
    rows = {}
    for edge, event in _edges(found, STAGE).items():
        wave = captured(vectors["time"], node, event)
        out_edge = pattern.output_edge(cell.ring["output"], edge)
        key = store.table_key(pattern.key, cell.ring["output"], edge, "delay_ps")
        rows[edge] = {"ring": event["t_out_ps"] - event["t_in_ps"], "slew_ps": event["input_slew_ps"],
                      "load_ff": load_ff[out_edge],
                      "table": bilinear(tables["slew_ps"], tables["load_ff"], tables[key], event["input_slew_ps"], load_ff[out_edge])}
        for way, load in WAYS:
            rows[edge][f"{way}_{load}"] = stage_delay(cell, corner, folder, way, load, wave, event, header, netlist, load_ff)

        # the capacitance at which the table gives the ramp's delay into the real stage, and the
        # receiver's capacitance over the first half of its swing
        table = tables[key]
        rows[edge]["effective_ff"] = _inverse(lambda load: bilinear(tables["slew_ps"], tables["load_ff"], table,
                                                                    event["input_slew_ps"], load),
                                              rows[edge]["ramp_stage"], tables["load_ff"][0], tables["load_ff"][-1])
        receiver = store.table_key(pattern.key, cell.ring["output"], out_edge, "receiver1_ff")
        rows[edge]["receiver1_ff"] = bilinear(tables["slew_ps"], tables["load_ff"], tables[receiver],
                                              event["output_slew_ps"], load_ff[edge])
    return rows, found


def _inverse(function, target, low, high, steps=60):
    """The argument in [low, high] where an increasing function meets target, by bisection."""
    if not function(low) <= target <= function(high):
        raise RunError(f"{target:.4g} lies outside {function(low):.4g} to {function(high):.4g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return 0.5 * (low + high)


def shares(rows):
    """Each way's rise plus fall delay against the ring's, in per cent: the period's error if every stage
    were timed that way."""
    ring_sum = rows["rise"]["ring"] + rows["fall"]["ring"]
    return {name: 100.0 * (rows["rise"][name] + rows["fall"][name] - ring_sum) / ring_sum
            for name in rows["rise"] if name not in ("ring", "slew_ps", "load_ff", "effective_ff", "receiver1_ff")}


# The kit has no model of the n-well to substrate junction, so its deep n-well to substrate sidewall
# (cjsw 0.817 fF/um at 0 V, mjsw 0.200, pbsw 0.535 V) stands in for it, at the full supply.
SIDEWALL_F_PER_UM = 0.817e-15 * (1.0 + 1.8 / 0.5348) ** -0.20024


def well_sidewall(cell, corner, folder, stages=ring.STAGES, case="far"):
    """The far ring in ngspice as built and with the sidewall of the row's merged n-well added between
    each tap's rails, in equal shares: period, lowest supply and mid-row mean supply of each."""
    manifest, arrays = store.load_char(cell.name, corner.name)
    width, height = kit.cell_size(cell)
    perimeter = 2.0 * stages * width + height
    added = perimeter * SIDEWALL_F_PER_UM / stages
    period, slew = ring.estimate(cell, corner, manifest, arrays, stages)
    found = {}
    for label, capacitance in (("as built", 0.0), ("with sidewall", added)):
        text, taps = ring.render(cell, corner, case, period, slew, "ring.raw", stages=stages)
        if capacitance:
            lines = [f"CWELL{index} {power} {ground} {capacitance:.6g}" for index, (power, ground) in enumerate(taps)]
            text = text.replace("\n.control", "\n" + "\n".join(lines) + "\n.control", 1)
        run_folder = Path(folder) / label.replace(" ", "_")
        (run_folder / "ring.raw").unlink(missing_ok=True)
        ngspice.run(text, run_folder, "ring")
        vectors, _ = ngspice.read_raw(run_folder / "ring.raw")
        nodes = {name[2:-1]: values for name, values in vectors.items() if name.startswith("v(")}
        measured = ring.measure(vectors["time"], nodes, taps, corner.vdd)
        found[label] = {"period_ps": measured["period_ps"], "lowest_v": min(tap["min_v"] for tap in measured["taps"]),
                        "mean_v": measured["taps"][len(taps) // 2]["mean_v"]}
    return perimeter, added, found


def main(arguments, data, cells, corner):
    """Print the study of each named characterised cell."""
    from .config import BUILD
    for name in arguments.cells or data["library"]["characterised"]:
        cell = cells[name.removeprefix(data["library"]["prefix"])]
        if not cell.ring:
            continue
        folder = BUILD / "study" / cell.name
        with store.lock(folder):
            rows, found = study(cell, corner, folder)
        print(f"{cell.name}: stage {STAGE} of the ngspice ring on ideal supplies, period {found['period_ps']:.1f} ps")
        print("  input  slew ps  load fF     ring    table  ramp/pin  ring/pin  ramp/stage  ring/stage")
        for edge, row in rows.items():
            print(f"  {edge:5s} {row['slew_ps']:8.2f} {row['load_ff']:8.3f} {row['ring']:8.2f} {row['table']:8.2f} "
                  f"{row['ramp_pin']:9.2f} {row['ring_pin']:9.2f} {row['ramp_stage']:11.2f} {row['ring_stage']:11.2f}")
        found_shares = shares(rows)
        print("  rise plus fall against the ring's: " + ", ".join(f"{name} {value:+.2f}%" for name, value in found_shares.items()))
        for edge, row in rows.items():
            print(f"  {edge} input: the real next stage loads the ramp as {row['effective_ff']:.3f} fF would; its "
                  f"receiver_capacitance1 is {row['receiver1_ff']:.3f} fF")

        # the row's well sidewall on the far ring
        perimeter, added, found = well_sidewall(cell, corner, folder / "well")
        built, sidewall = found["as built"], found["with sidewall"]
        vdd = corner.vdd
        print(f"  n-well sidewall of the far row: {perimeter:.1f} um, {added * 1e15:.2f} fF a tap; period "
              f"{built['period_ps']:.2f} ps as built and {sidewall['period_ps']:.2f} ps with it "
              f"({100 * (sidewall['period_ps'] / built['period_ps'] - 1):+.3f}%), lowest-supply droop "
              f"{(vdd - built['lowest_v']) * 1e3:.2f} and {(vdd - sidewall['lowest_v']) * 1e3:.2f} mV, mid-row mean droop "
              f"{(vdd - built['mean_v']) * 1e3:.2f} and {(vdd - sidewall['mean_v']) * 1e3:.2f} mV")
    return 0
