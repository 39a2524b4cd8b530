"""Stored figures against hand calculations and second simulations

These read what `make models` built, so run it first; a missing build fails.
"""

import os
import re
import subprocess

import numpy as np
import pytest

from ucell_droop import char, config, jobs, kit, liberty_reader, measure, model, pin_load, simulate, store, unseen
from ucell_droop.store import table_key as key
from ucell_droop.tables import bilinear

CASES = config.ROOT / "tests" / "cases" / "hand"
CORNER = "tt_025C_1v80"
LIBRARY = store.library_path(CORNER)


def characterisation(name):
    """A cell's store at the corner's own supply."""
    manifest, arrays = store.load_char(name, CORNER)
    return manifest, store.at_supply(arrays, manifest["vdd"])


def second_simulation(deck, folder, name="clkinv_8", **values):
    """Run a test deck with the project's model header and a cell's netlist; returns ngspice's output."""
    corner = config.load_corners()[CORNER]
    cell = config.get_cell(name)
    text = (CASES / deck).read_text().format(header=kit.model_header(corner, cell.kit), netlist=kit.netlist_path(cell), **values)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([jobs.require("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": os.environ.get("PATH", "")})
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def number(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    assert match, f"ngspice printed no {name}"
    return float(match[1])


@pytest.mark.parametrize("name", ["clkinv_8", "nand3_1"])
def test_load_charge_goes_to_the_right_supply(name):
    manifest, arrays = characterisation(name)
    load = float(arrays["load_ff"][-1])
    charge = load * manifest["vdd"]
    for pattern in manifest["patterns"]:
        for output in pattern["outputs"]:
            for edge in ("rise", "fall"):
                sense = pattern["outputs"][output]
                rising_output = (edge == "rise") == (sense > 0)
                base = f"{pattern['key']} {output} {edge}"
                q_vpwr = arrays[key(pattern["key"], output, edge, "q_vpwr_fc")][0, -1]
                q_vgnd = arrays[key(pattern["key"], output, edge, "q_vgnd_fc")][0, -1]
                drawn, other = (q_vpwr, q_vgnd) if rising_output else (q_vgnd, q_vpwr)

                # the load's C times vdd comes from VPWR on a rising output, into VGND on a falling one
                print(f"{name} {base}: {drawn:.1f} fC against C*vdd {charge:.1f} fC, other supply {other:.2f} fC")
                assert 1.0 <= drawn / charge <= 1.1
                assert abs(other) < 0.05 * charge


def test_internal_energy_removes_the_load_once():
    manifest, arrays = characterisation("clkinv_8")
    vdd, load = manifest["vdd"], arrays["load_ff"][-1]
    rise = arrays[key("A", "Y", "fall", "energy_fj")][0, -1]
    q_vpwr = arrays[key("A", "Y", "fall", "q_vpwr_fc")][0, -1]
    assert rise == pytest.approx(vdd * q_vpwr - load * vdd * vdd, abs=1e-9)
    assert abs(rise) < 0.1 * load * vdd * vdd


def test_pin_capacitance_against_a_second_simulation(tmp_path):
    # Each written capacitance of clkinv_8 A holds the three pairs (nand2_1 into it, clkinv_8 into it, and
    # clkinv_8 into it and seven more copies, the timed copy on its heavy load) equally far either side of
    # ngspice: each driver alone into one or eight copies of it, plus clkinv_8 from a straight ramp of the
    # slew that the driver gives there, on the timed copy's load.
    cell = config.get_cell("clkinv_8")
    _, arrays = characterisation("clkinv_8")
    pin = liberty_reader.read_tables(LIBRARY, cells=[cell.full_name])[cell.full_name]["pins"]["A"]
    written = {edge: pin[f"{edge}_capacitance"] * 1e3 for edge in ("rise", "fall")}
    grid = config.grid_of(cell)
    # the heavy load from the stored pin charge at the grid slew nearest 50 ps and the first load
    index = list(arrays["slew_ps"]).index(char.reference_slew(list(grid["slew_ps"])))
    charges = [arrays[key("A", "Y", pin_edge, "q_pin_fc")][index, 0] for pin_edge in ("rise", "fall")]
    heavy = pin_load.heavy_load(grid["load_ff"], charges, 1.8, 8)
    first = float(arrays["load_ff"][0])
    # one input ramp serves both drivers, whose grid slews nearest 50 ps are the same
    slews = {char.driver_slew(config.get_cell(name)) for name in pin_load.DRIVERS}
    assert len(slews) == 1
    ramp = simulate.ramp_ps(slews.pop())

    # one run holds both edges: copies a carry the fall capacitance and copies b the rise capacitance
    pair = second_simulation("pin_situations.sp", tmp_path, ramp=f"{100 + ramp:.4f}p", ramp2=f"{2100 + ramp:.4f}p",
                             first=f"{first}f", heavy=f"{heavy}f", fall=f"{written['fall']:.6g}f",
                             fall8=f"{8 * written['fall']:.6g}f", rise=f"{written['rise']:.6g}f",
                             rise8=f"{8 * written['rise']:.6g}f", driver=kit.netlist_path(config.get_cell("nand2_1")))
    for edge, tag, own, other in (("fall", "f", "a", "b"), ("rise", "r", "b", "a")):
        falling = edge == "fall"
        found = {f"pair{index}": number(pair, f"pair{tag}{index}") * 1e12 for index in (1, 2, 3)}
        found |= {f"{kind}{copy}{index}": number(pair, f"{kind}{tag}{copy}{index}") * 1e12
                  for kind in ("drive", "slew") for copy in "ab" for index in (1, 2, 3)}
        ends = {f"end_{copy}{index}": f"{100 + found[f'slew{copy}{index}'] / 0.6:.4f}p" for copy in "ab" for index in (1, 2, 3)}
        receiver = second_simulation("pin_ramps.sp", tmp_path, first=f"{first}f", heavy=f"{heavy}f", begin=1.8 if falling else 0,
                                     finish=0 if falling else 1.8, pin=edge, output="rise" if falling else "fall", **ends)
        found |= {f"recv{copy}{index}": number(receiver, f"recv{copy}{index}") * 1e12 for copy in "ab" for index in (1, 2, 3)}
        errors = {copy: [(found[f"drive{copy}{index}"] + found[f"recv{copy}{index}"]) / found[f"pair{index}"] - 1.0
                         for index in (1, 2, 3)] for copy in "ab"}
        print(f"clkinv_8 A {edge}: Liberty {written[edge]:.3f} fF, heavy load {heavy:g} fF; "
              + ", ".join(f"{name} {figure:.2f} ps" for name, figure in found.items())
              + f"; errors {[f'{100 * error:+.2f}%' for error in errors[own]]}, with the other edge's capacitance "
              + f"{[f'{100 * error:+.2f}%' for error in errors[other]]}")

        # the pairs straddle ngspice about equally, and the other edge's capacitance tips them far to one side
        assert min(errors[own]) < 0.0 < max(errors[own])
        assert abs(max(errors[own]) + min(errors[own])) < 0.015
        assert abs(max(errors[other]) + min(errors[other])) > 0.05
    assert pin["capacitance"] == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2, rel=1e-5)


def test_leakage_against_vdd_times_current(tmp_path):
    manifest, _ = characterisation("clkinv_8")
    tables = liberty_reader.read_tables(LIBRARY, cells=["sky130_fd_sc_hd__clkinv_8"])["sky130_fd_sc_hd__clkinv_8"]
    written = {entry["when"]: entry["value"] for entry in tables["leakage"]}
    for level, when in (("{vdd}", "A"), ("0", "!A")):
        output = second_simulation("leakage_op.sp", tmp_path, level=level)
        current = -number(output, r"i\(vpwr\)")
        power_nw = current * manifest["vdd"] * 1e9
        print(f"clkinv_8 {when}: Liberty {written[when]:.5g} nW, vdd times I(VPWR) {power_nw:.5g} nW")
        assert written[when] == pytest.approx(power_nw, rel=0.01)
    assert tables["cell_leakage_power"] == pytest.approx(np.mean(list(written.values())), rel=1e-5)


@pytest.mark.parametrize("name", ["clkinv_8", "nand3_1"])
def test_model_rebuilds_stored_waveforms_at_grid_points(name):
    manifest, arrays = store.load_char(name, CORNER)
    fitted = model.Model.load(name, CORNER)
    events = [(pattern["key"], output) for pattern in manifest["patterns"] for output in pattern["outputs"]]
    events += [(pattern["key"], "") for pattern in manifest["quiet"]]
    worst, own = (0.0, ""), (0.0, "")
    for pattern, output in events:
        for edge in ("rise", "fall"):
            spans = arrays[key(pattern, output, edge, "span_ps")]
            for index in np.ndindex(spans.shape[:-1]):
                # the off-nominal supplies hold the sub-grid alone
                if not np.all(np.isfinite(spans[index])):
                    continue
                vdd, slew = arrays["supply_v"][index[0]], arrays["slew_ps"][index[1]]
                load = arrays["load_ff"][index[2]] if output else None
                event = fitted.predict(pattern, output, edge, slew, load, vdd)
                edges = measure.bin_edges(*spans[index])
                stored = {supply: measure.peaks(edges, arrays[key(pattern, output, edge, f"i_{supply}_ua")][index])
                          for supply in ("vpwr", "vgnd")}
                for position, kind in enumerate(("draw", "return")):
                    largest = max(figures[position] for figures in stored.values())
                    for supply, direct in stored.items():
                        rebuilt = measure.peaks(getattr(event, f"{supply}_edges_ps"), getattr(event, f"i_{supply}_ua"))
                        error = abs(rebuilt[position] - direct[position])
                        where = f"{pattern} {output or '(quiet)'} {edge} {supply} {kind} at {slew:g} ps, {load} fF, {vdd:g} V"
                        worst = max(worst, (unseen.share(error, largest), where))
                        own = max(own, (unseen.share(error, direct[position]), where))

    # the peak limit, against the edge's largest of each kind as the unseen benches judge it
    print(f"{name}: worst peak error {worst[0]:.3g}% of the edge's largest draw or return ({worst[1]}), "
          f"{own[0]:.3g}% of its own ({own[1]})")
    assert worst[0] <= 10.0


def test_ccs_vector_integral_against_c_times_vdd():
    tables = liberty_reader.read_tables(LIBRARY, cells=["sky130_fd_sc_hd__clkinv_8"])["sky130_fd_sc_hd__clkinv_8"]
    (timing,) = tables["timing"]
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        vector = sorted(timing["vectors"][edge], key=lambda vector: (vector.slew, vector.load))[100]
        charge = np.trapezoid(vector.values, vector.times)  # pC, from mA and ns
        expected = sign * vector.load * 1.8
        print(f"clkinv_8 Y {edge} at {vector.slew * 1e3:g} ps, {vector.load * 1e3:g} fF: {charge * 1e3:.3f} fC "
              f"against C times vdd {expected * 1e3:.3f} fC")
        assert charge == pytest.approx(expected, rel=0.01)


def test_receiver_capacitance_against_a_resistor_drive(tmp_path):
    # A 2 kohm driver charges the pin through each half of its swing in R C ln 2 (0 to 50%) and R C ln 5
    # (50 to 90%). At 435 fF the output moves little while the pin does; at small loads it switches
    # during the slow last part of the pin's swing, which the 50-90% time would then count.
    resistance, load = 2000.0, 435.321
    output = second_simulation("receiver_rc.sp", tmp_path, resistance=f"{resistance:g}", load=f"{load}f")
    tables = liberty_reader.read_tables(LIBRARY, cells=["sky130_fd_sc_hd__clkinv_8"])["sky130_fd_sc_hd__clkinv_8"]
    (timing,) = tables["timing"]
    found, written = {}, {}
    for edge, start, middle, last, low, high in (("rise", 100e-12, "rise50", "rise90", "rise20", "rise80"),
                                                 ("fall", 2100e-12, "fall50", "fall10", "fall80", "fall20")):
        slew = number(output, high) - number(output, low)
        found[edge] = ((number(output, middle) - start - 0.5e-12) / (resistance * np.log(2)) * 1e15,
                       (number(output, last) - number(output, middle)) / (resistance * np.log(5)) * 1e15)
        written[edge] = tuple(bilinear(*timing["tables"][f"receiver_capacitance{half}_{edge}"], slew * 1e9, load / 1000) * 1e3
                              for half in (1, 2))
        print(f"clkinv_8 A {edge} at a {slew * 1e12:.1f} ps swing: resistor drive {found[edge][0]:.2f} / "
              f"{found[edge][1]:.2f} fF, Liberty {written[edge][0]:.2f} / {written[edge][1]:.2f} fF")

    # each half of each edge within 8%; a swapped edge or half would miss by more than that
    for edge in ("rise", "fall"):
        other = "fall" if edge == "rise" else "rise"
        for half in (0, 1):
            assert written[edge][half] == pytest.approx(found[edge][half], rel=0.08)
            assert written[other][half] != pytest.approx(found[edge][half], rel=0.08)
            assert written[edge][1 - half] != pytest.approx(found[edge][half], rel=0.08)


@pytest.mark.parametrize("toggled, held", [("B1", "B2"), ("B2", "B1")])
def test_quiet_energy_against_every_supply_apart(tmp_path, toggled, held):
    # a22oi_2's B1 or B2 toggling with the other three inputs high leaves Y low; its energy is the
    # n-well's charge exchange, drawn on one edge and given back on the other
    manifest, arrays = characterisation("a22oi_2")
    slew, load = float(arrays["slew_ps"][0]), float(arrays["load_ff"][0])
    ramp = slew / 0.6
    output = second_simulation("quiet_cycle.sp", tmp_path, name="a22oi_2", ramp=f"{100 + ramp:.4f}p",
                               ramp2=f"{2100 + ramp:.4f}p", load=f"{load}f", toggled=toggled,
                               toggled_node=toggled.lower(), held=held, held_node=held.lower())
    vdd = manifest["vdd"]
    direct = {edge: -vdd * (number(output, f"qpwr_{edge}") + number(output, f"qpb_{edge}")) * 1e15 for edge in ("rise", "fall")}
    # the store holds the figures that the library carries for these input transitions
    when = f"A1&A2&{held}"
    written = {edge: float(arrays[key(f"{toggled}:{when}", "", edge, "energy_fj")][0, 0]) for edge in ("rise", "fall")}
    print(f"a22oi_2 {toggled} when {when} at {slew:g} ps: stored {written} fJ, VPWR and VPB apart {direct} fJ")
    for edge in ("rise", "fall"):
        assert written[edge] == pytest.approx(direct[edge], rel=0.05)
    assert abs(written["rise"] + written["fall"]) < 0.1 and abs(direct["rise"] + direct["fall"]) < 0.1
    assert abs(written["rise"]) > 1.0


def test_two_loaded_outputs_against_the_sum_rule_and_the_energy_split(tmp_path):
    # fa_1's A with B high and CIN low switches SUM and COUT together. The store holds a run for each
    # output loaded with the other open and one with both open; the charge with both loaded is the two
    # loaded runs less the open one (second review case 2), and the two outputs' internal_power groups,
    # each its loaded run's energy less half the open run's, add up to the pattern's energy once (second
    # review case 5). Both are held against a direct run with both outputs loaded, at the grid slew
    # nearest 50 ps, SUM at the fourth load and COUT at the sixth. CI's sample leaves fa_1 out, so the
    # three stored runs are made here through the characterisation's own simulate and measure.
    cell = config.get_cell("fa_1")
    corner = config.load_corners()[CORNER]
    grid = config.grid_of(cell)
    pattern = "A:B&!CIN"
    assert pattern in [open_pattern.key for open_pattern in char.open_patterns(cell)]
    slews, loads = list(grid["slew_ps"]), list(grid["load_ff"])
    i = slews.index(char.reference_slew(slews))
    j_sum, j_cout = 3, 5
    vdd = corner.vdd
    least = char.settle_floor(grid)
    runs = [char.timed_run(pattern, output, slews[i], loads[j], vdd, loads, corner, least)
            for output, j in (("SUM", j_sum), ("COUT", j_cout))]
    opened = char.quiet_run(pattern, slews[i], vdd, loads, corner, least)

    # run the stored kinds of run as `ucell-droop simulate` does, from the extracted netlist
    if not kit.netlist_path(cell).is_file():
        kit.extract(cell)
    raw, keys, failures = simulate.simulate(cell, corner, runs + [opened], 2, tmp_path / "build")
    assert not failures, failures
    stored = [measure.measure_run(raw.path(run_key), run, cell) for run, run_key in zip(runs + [opened], keys)]
    loaded_sum, loaded_cout, open_run = stored

    settle = max(run.settle_ps for run in runs)
    ramp, t1 = runs[0].ramp_ps, runs[0].t1_ps
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    output = second_simulation("fa_both_loaded.sp", tmp_path, name="fa_1", t1=f"{t1}p", t1r=f"{t1 + ramp}p", t2=f"{t2}p",
                               t2r=f"{t2 + ramp}p", stop=f"{stop}p", t2m=f"{t2 - 20}p", stopm=f"{stop - 20}p",
                               step=f"{min(run.step_ps for run in runs)}p", sum_load=f"{loads[j_sum]}f",
                               cout_load=f"{loads[j_cout]}f")
    span = {"rise": t2 - t1, "fall": stop - t2}
    direct = {}
    for edge in ("rise", "fall"):
        for supply, sign in (("pwr", -1.0), ("gnd", 1.0)):
            charge = number(output, f"q{supply}_{edge}") - number(output, f"leak{supply}_{edge}") * span[edge] * 1e-12
            direct[(edge, supply)] = sign * charge * 1e15

    # the sum rule on the stored runs' charges
    for edge in ("rise", "fall"):
        for supply in ("pwr", "gnd"):
            name = f"q_v{supply}"
            charges = [getattr(found[edge], name) * 1e15 for found in (loaded_sum, loaded_cout, open_run)]
            rule = charges[0] + charges[1] - charges[2]
            print(f"fa_1 {pattern} input {edge} V{supply.upper()}: sum rule {rule:.3f} fC, direct {direct[(edge, supply)]:.3f} fC, "
                  f"without the open run {rule + charges[2]:.3f} fC")
            assert rule == pytest.approx(direct[(edge, supply)], rel=0.03, abs=0.3)

    # the energy split of the two groups: a rising A makes SUM fall and COUT rise
    cv2 = {"SUM": loads[j_sum] * vdd * vdd, "COUT": loads[j_cout] * vdd * vdd}
    for edge, sum_edge, cout_edge in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        energies = [vdd * found[edge].q_vpwr * 1e15 for found in (loaded_sum, loaded_cout, open_run)]
        groups = (energies[0] - (cv2["SUM"] if sum_edge == "rise" else 0.0) - 0.5 * energies[2]
                  + energies[1] - (cv2["COUT"] if cout_edge == "rise" else 0.0) - 0.5 * energies[2])
        rising = (cv2["SUM"] if sum_edge == "rise" else 0.0) + (cv2["COUT"] if cout_edge == "rise" else 0.0)
        energy = vdd * direct[(edge, "pwr")] - rising
        print(f"fa_1 {pattern} input {edge}: the two groups {groups:.3f} fJ, direct {energy:.3f} fJ")
        assert groups == pytest.approx(energy, rel=0.03, abs=0.5)
