"""The feedback loop, its figures, sign-off of the ring and SDF"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from ucell_droop import chain, config, droop, measure, rail, ring, rings, sta, store
from ucell_droop.errors import RunError
from ucell_droop.model import Event, charge, rebin

import test_rail

CELL = config.get_cell("clkinv_8")
OHM_PER_UM = 0.125 / 0.48
CURRENT_UA = 1000.0
STRAP_OHM = 100.0
DELAY_PS = 100.0  # at 1.8 V, growing as 1.8 V over the supply


class SupplyModel:
    """A cell whose delay is 100 ps times 1.8 V over its supply, drawing 1 mA from VPWR into VGND throughout."""

    supplies = np.array([1.5, 1.9])

    def __init__(self):
        self.calls = []

    def predict(self, pattern, output, edge, slew_ps, load_ff, vdd):
        self.calls.append((pattern, output, edge))
        delay = DELAY_PS * 1.8 / vdd
        edges = np.array([0.0, delay])
        current = np.array([CURRENT_UA])
        charge = CURRENT_UA * delay / 1000.0
        return Event(delay if output else float("nan"), 50.0 if output else float("nan"), charge, charge,
                     edges, current, edges, current)

    def timing(self, pattern, output, edge, slew_ps, load_ff, vdd):
        event = self.predict(pattern, output, edge, slew_ps, load_ff, vdd)
        self.calls.pop()
        return event.delay_ps, event.slew_ps


def two_stage_row(tmp_path):
    case = tmp_path / "two.toml"
    case.write_text(f"[[strap]]\nat_um = 0.0\nresistance_ohm = {STRAP_OHM}\n")
    return rail.build(rail.load_case(case, CELL, 2), OHM_PER_UM, 0.0)


def test_loop_on_two_stages_reaches_the_known_answer(tmp_path):
    row = two_stage_row(tmp_path)
    load = {"rise": 10.0, "fall": 10.0}
    result = droop.loop(SupplyModel(), CELL, load, 1.8, row, log=print, stages=2)

    # in closed form: each stage alone draws 1 mA through the strap and the rail to its centre, on both rails
    supplies = [1.8 - 2 * CURRENT_UA * 1e-6 * (STRAP_OHM + OHM_PER_UM * centre) for centre in (2.99, 8.97)]
    expected = sum(DELAY_PS * 1.8 / supply for supply in supplies)
    print(f"period {result.period_ps:.3f} ps in {result.passes} passes, in closed form {expected:.3f} ps")
    assert result.period_ps == pytest.approx(expected, rel=2e-3)
    assert result.period_ps > 2 * DELAY_PS * 1.05
    flat = droop.flat(SupplyModel(), CELL, load, 1.8, stages=2)
    assert flat.period_ps == pytest.approx(2 * DELAY_PS, rel=1e-9)


def test_loop_prints_every_pass_as_it_goes(tmp_path):
    lines = []
    result = droop.loop(SupplyModel(), CELL, {"rise": 10.0, "fall": 10.0}, 1.8, two_stage_row(tmp_path), log=lines.append,
                        stages=2)
    print("\n".join(lines))
    assert [int(line.split()[1].rstrip(":")) for line in lines] == list(range(1, result.passes + 1))


def test_loop_one_pass_short_fails_with_its_last_figures(tmp_path):
    row = two_stage_row(tmp_path)
    load = {"rise": 10.0, "fall": 10.0}
    needed = droop.loop(SupplyModel(), CELL, load, 1.8, row, log=print, stages=2).passes
    with pytest.raises(RunError, match=rf"did not settle in {needed - 1} passes: period [\d.]+ ps, which moved by"):
        droop.loop(SupplyModel(), CELL, load, 1.8, row, log=print, most_passes=needed - 1, stages=2)


def test_loop_below_the_sweep_names_the_stage_and_supply(tmp_path):
    # a 250 ohm strap takes each stage's 1 mA on both rails to about 1.29 V
    case = tmp_path / "weak.toml"
    case.write_text("[[strap]]\nat_um = 0.0\nresistance_ohm = 250.0\n")
    row = rail.build(rail.load_case(case, CELL, 2), OHM_PER_UM, 0.0)
    with pytest.raises(RunError, match=r"stage [12] \((rise|fall) input at [\d.]+ ps\): the effective supply 1\.[0-4]\d* V "
                                       r"is outside the swept 1\.5 to 1\.9 V"):
        droop.loop(SupplyModel(), CELL, {"rise": 10.0, "fall": 10.0}, 1.8, row, log=print, stages=2)


class RampModel:
    """A table model: delay and output slew linear in input slew, unequal by edge, 1 mA throughout."""

    supplies = np.array([1.5, 1.9])

    def predict(self, pattern, output, edge, slew_ps, load_ff, vdd):
        delay = (30.0 + 0.2 * slew_ps) if edge == "rise" else (20.0 + 0.5 * slew_ps)
        slew = (10.0 + 0.4 * slew_ps) if edge == "rise" else (15.0 + 0.3 * slew_ps)
        edges = np.array([0.0, delay])
        current = np.array([CURRENT_UA])
        return Event(delay, slew, CURRENT_UA * delay / 1000.0, CURRENT_UA * delay / 1000.0, edges, current, edges, current)

    def timing(self, pattern, output, edge, slew_ps, load_ff, vdd):
        event = self.predict(pattern, output, edge, slew_ps, load_ff, vdd)
        return event.delay_ps, event.slew_ps


CHAIN_SPAN_PS = (-60.0, 400.0)


def chain_store(rise, fall, currents=None):
    """A store whose chain gives (delay, input slew, output slew) in ps for a rising and a falling input.

    currents maps an edge to a function of (bin edges in ps, supply index) that gives the measured
    stage's mean current in each bin, the same on both supplies; by default the chain's currents are
    RampModel's at the chain's input slew, so that they need no correction.
    """
    manifest = {"pin_capacitance_ff": {"A": {"rise": 20.0, "fall": 21.0}}}
    supplies = np.array([1.5, 1.8, 1.9])
    arrays = {"supply_v": supplies}
    edges = measure.bin_edges(*CHAIN_SPAN_PS)
    for edge, figures in (("rise", rise), ("fall", fall)):
        for quantity, value in zip(chain.QUANTITIES, figures):
            arrays[store.table_key("A", "Y", edge, quantity)] = np.full(3, value)
        event = RampModel().predict("A", "Y", edge, figures[1], 20.0, 1.8)
        current = (currents or {}).get(edge) or (lambda bins, index: rebin(event.vpwr_edges_ps, event.i_vpwr_ua, bins))
        arrays[store.table_key("A", "Y", edge, chain.SPAN)] = np.tile(CHAIN_SPAN_PS, (3, 1))
        for name in chain.CURRENTS:
            arrays[store.table_key("A", "Y", edge, name)] = np.array([current(edges, index) for index in range(3)])
    return manifest, arrays


def test_neighbour_correction_gives_the_chain_on_three_stages():
    # a rising input takes 40 ps from a 30 ps input to a 28 ps output, a falling one 45 ps from 28 ps to 30 ps
    manifest, arrays = chain_store((40.0, 30.0, 28.0), (45.0, 28.0, 30.0))
    neighbours = chain.Neighbours(CELL, RampModel(), manifest, arrays)
    load = {"rise": 20.0, "fall": 21.0}
    found = droop.flat(RampModel(), CELL, load, 1.8, stages=3, neighbours=neighbours)

    # each stage settles on the chain's slews, and a period holds a rising and a falling input of each
    delays = edge_delays(found)
    print(f"period {found.period_ps:.4f} ps against 3 x (40 + 45) ps, delays {delays}")
    assert found.period_ps == pytest.approx(255.0, rel=1e-6)
    assert delays == pytest.approx({"rise": 40.0, "fall": 45.0}, rel=1e-6)

    # the table alone, and the corrections of the two edges swapped, miss the edges' delays
    plain = edge_delays(droop.flat(RampModel(), CELL, load, 1.8, stages=3))
    neighbours.delay = {"rise": neighbours.delay["fall"], "fall": neighbours.delay["rise"]}
    neighbours.slew = {"rise": neighbours.slew["fall"], "fall": neighbours.slew["rise"]}
    swapped = edge_delays(droop.flat(RampModel(), CELL, load, 1.8, stages=3, neighbours=neighbours))
    print(f"table alone {plain}, corrections swapped {swapped}")
    for other in (plain, swapped):
        assert abs(other["rise"] - 40.0) > 1.0 and abs(other["fall"] - 45.0) > 1.0


def edge_delays(result):
    """Each input edge's stage delay in the last period, which must be the same at every stage."""
    found = {}
    for transition in rings.last_period(result):
        found.setdefault(transition.edge, set()).add(round(transition.delay_ps, 6))
    assert all(len(values) == 1 for values in found.values())
    return {edge: values.pop() for edge, values in found.items()}


def test_neighbour_correction_outside_the_sweep_fails():
    manifest, arrays = chain_store((40.0, 30.0, 28.0), (45.0, 28.0, 30.0))
    neighbours = chain.Neighbours(CELL, RampModel(), manifest, arrays)
    event = RampModel().predict("A", "Y", "rise", 30.0, 20.0, 1.8)
    assert neighbours.apply("rise", 1.9, event).delay_ps == pytest.approx(40.0)
    with pytest.raises(RunError, match="1.9010 V is outside the swept 1.5 to 1.9 V"):
        neighbours.apply("rise", 1.901, event)
    assert neighbours.timing("rise", 1.9, event.delay_ps, event.slew_ps) == pytest.approx((40.0, 28.0))
    with pytest.raises(RunError, match="1.4990 V is outside the swept 1.5 to 1.9 V"):
        neighbours.timing("rise", 1.499, event.delay_ps, event.slew_ps)


@pytest.mark.parametrize("name", ["clkinv_8", "nand3_1"])
def test_timing_alone_gives_the_delay_and_slew_of_the_whole_prediction(name):
    cell = config.get_cell(name)
    timing = rings.Timing.load_for(cell, "tt_025C_1v80")
    pattern, output = ring.ring_pattern(cell), cell.ring["output"]
    for edge, slew, vdd in (("rise", 37.3, 1.512), ("fall", 81.9, 1.8), ("rise", 140.2, 1.893)):
        load = timing.load[pattern.output_edge(output, edge)]
        delay, out_slew = timing.neighbours.timing(edge, vdd, *timing.model.timing(pattern.key, output, edge, slew,
                                                                                    load, vdd))
        event = timing.neighbours.apply(edge, vdd, timing.model.predict(pattern.key, output, edge, slew, load, vdd))
        print(f"{name} {edge} input at {slew} ps and {vdd} V: delay {delay:.4f} ps, slew {out_slew:.4f} ps")
        assert (delay, out_slew) == (event.delay_ps, event.slew_ps)


def place(row, transitions, steps):
    """Each node's VPWR and VGND current over every step (nodes by steps), placed in one chunk."""
    vpwr, vgnd = np.zeros((steps, row.nodes)), np.zeros((steps, row.nodes))
    droop.Placed(row, transitions).add(vpwr, vgnd, 0)
    return vpwr.T, vgnd.T


def whole_array_supplies(row, windows, vpwr, vgnd):
    """Each window's mean of VPWR less VGND at its stage's tap, read straight from arrays of every step."""
    supplies = []
    for stage, t_in, t_out in windows:
        node = row.taps[stage - 1]
        first = int(t_in / droop.STEP_PS)
        last = max(int(np.ceil(t_out / droop.STEP_PS)), first + 1)
        supplies.append(float(np.mean(vpwr[node, first:last] - vgnd[node, first:last])))
    return supplies


def test_chunked_rail_gives_the_supplies_of_whole_arrays(tmp_path, monkeypatch):
    # three transitions at one tap and one at the other, the rail solved in chunks of 7 steps
    case = tmp_path / "fed.toml"
    case.write_text("[[strap]]\nat_um = -50.0\nresistance_ohm = 5.0\n")
    row = rail.build(rail.load_case(case, CELL, 2), OHM_PER_UM, 18e-15)
    transitions = [droop.Transition(stage, "A", "Y", "rise", t_in, 30.0, 10.0, 1.8, delay_ps=delay)
                   for stage, t_in, delay in ((1, 3.0, 21.0), (2, 8.5, 30.0), (1, 40.2, 12.0), (1, 51.0, 40.0))]
    for number, transition in enumerate(transitions):
        edges = np.linspace(-2.0, 30.0 + 5 * number, 9)
        current = np.array([0.2, 1.0, 2.5, 1.5, 0.5, -0.3, 0.1, 0.05]) * (1.0 + 0.4 * number) * 1000.0
        transition.event = Event(transition.delay_ps, 20.0, 0.0, 0.0, edges, current, edges + 3.0, 0.6 * current)
    windows = [(item.stage, item.t_in_ps, item.t_out_ps) for item in transitions]
    whole_vpwr_a, whole_vgnd_a = place(row, transitions, 120)
    vpwr, vgnd = test_rail.solve(row, 1e-12, whole_vpwr_a, whole_vgnd_a, 1.8)
    expected = whole_array_supplies(row, windows, vpwr, vgnd)
    monkeypatch.setattr(rail, "CHUNK_STEPS", 7)
    found, (tap_vpwr, tap_vgnd) = droop.run_rail(row, transitions, 120, 1.8, windows, keep_taps=True)
    print(f"supplies {np.round(found, 6)} V in chunks, {np.round(expected, 6)} V on whole arrays")
    assert found == pytest.approx(expected, abs=1e-12)
    assert tap_vpwr == pytest.approx(vpwr[row.taps], abs=1e-12) and tap_vgnd == pytest.approx(vgnd[row.taps], abs=1e-12)
    assert min(found) < 1.8 - 1e-3


def test_supply_window_past_the_solved_steps_fails(tmp_path):
    row = two_stage_row(tmp_path)
    with pytest.raises(RunError, match="runs from step 10 to 121, outside the 120 steps solved"):
        droop.Windows(row, [(1, 10.0, 120.4)], 120)


def square(start_ps, stop_ps, level_ua):
    """A chain current of level_ua from start_ps to stop_ps (from the input's crossing), zero elsewhere."""
    def current(bins, index):
        running = np.interp(bins, [start_ps, stop_ps], [0.0, level_ua * (stop_ps - start_ps)])
        return np.diff(running) / np.diff(bins)
    return current


def test_neighbour_correction_gives_the_chain_currents():
    # the chain's stage draws 500 uA for 80 ps on a rising input and 300 uA for 150 ps on a falling one,
    # where the model draws 1 mA over its delay
    currents = {"rise": square(-10.0, 70.0, 500.0), "fall": square(5.0, 155.0, 300.0)}
    manifest, arrays = chain_store((40.0, 30.0, 28.0), (45.0, 28.0, 30.0), currents)
    neighbours = chain.Neighbours(CELL, RampModel(), manifest, arrays)
    for edge, slew, (start, stop, level) in (("rise", 30.0, (-10.0, 70.0, 500.0)), ("fall", 28.0, (5.0, 155.0, 300.0))):
        event = neighbours.apply(edge, 1.8, RampModel().predict("A", "Y", edge, slew, 20.0, 1.8))
        for supply in ("vpwr", "vgnd"):
            edges, values = getattr(event, f"{supply}_edges_ps"), getattr(event, f"i_{supply}_ua")
            assert charge(edges, values) == pytest.approx(level * (stop - start) / 1000.0, rel=1e-9)
            assert getattr(event, f"q_{supply}_fc") == pytest.approx(level * (stop - start) / 1000.0, rel=1e-9)
            # the waveform is the chain's: its running charge at a few times
            for moment in (0.0, 30.0, 100.0):
                running = np.interp(moment, edges, np.concatenate([[0.0], np.cumsum(values * np.diff(edges))]))
                assert running == pytest.approx(level * np.clip(moment - start, 0.0, stop - start), abs=1e-6)

    # the two edges' corrections swapped put the other edge's correction on each: the rising edge then
    # holds its model's 36 fC and the falling edge's 11 fC, 7 fC off the chain's 40 fC
    neighbours.currents = {"rise": neighbours.currents["fall"], "fall": neighbours.currents["rise"]}
    event = neighbours.apply("rise", 1.8, RampModel().predict("A", "Y", "rise", 30.0, 20.0, 1.8))
    assert event.q_vpwr_fc == pytest.approx(47.0, rel=1e-9)


def test_neighbour_current_correction_between_supplies():
    # the chain's stage draws 100 uA at 1.5 V, 400 uA at 1.8 V and 700 uA at 1.9 V for 100 ps
    levels = (100.0, 400.0, 700.0)
    currents = {edge: (lambda bins, index: square(0.0, 100.0, levels[index])(bins, index)) for edge in ("rise", "fall")}
    manifest, arrays = chain_store((40.0, 30.0, 28.0), (45.0, 28.0, 30.0), currents)
    neighbours = chain.Neighbours(CELL, RampModel(), manifest, arrays)
    for vdd, level in ((1.5, 100.0), (1.6, 200.0), (1.75, 350.0), (1.85, 550.0), (1.9, 700.0)):
        event = neighbours.apply("rise", vdd, RampModel().predict("A", "Y", "rise", 30.0, 20.0, vdd))
        assert event.q_vgnd_fc == pytest.approx(level * 100.0 / 1000.0, rel=1e-9)


def test_store_without_chain_currents_fails():
    manifest, arrays = chain_store((40.0, 30.0, 28.0), (45.0, 28.0, 30.0))
    del arrays[store.table_key("A", "Y", "fall", "chain_i_vgnd_ua")]
    with pytest.raises(RunError, match=r"has no A\|Y\|fall\|chain_i_vgnd_ua: run 'ucell-droop models'"):
        chain.Neighbours(CELL, RampModel(), manifest, arrays)


def test_one_waveform_for_each_input_transition(tmp_path):
    # a quiet nand3_1 transition and a two-output fa_1 pattern timed on SUM, each placed exactly once
    row = two_stage_row(tmp_path)
    model = SupplyModel()
    transitions = [droop.Transition(1, "A:!B&C", "", "rise", 10.0, 30.0, None, 1.8),
                   droop.Transition(2, "A:B&!CIN", "SUM", "fall", 300.0, 30.0, 4.0, 1.8)]
    droop.predict(model, transitions)
    vpwr, vgnd = place(row, transitions, 600)
    assert model.calls == [("A:!B&C", "", "rise"), ("A:B&!CIN", "SUM", "fall")]
    placed = np.sum(vpwr, axis=1) * droop.STEP_PS * 1e-12 * 1e15
    assert placed[row.taps[0]] == pytest.approx(transitions[0].event.q_vpwr_fc, rel=1e-6)
    assert placed[row.taps[1]] == pytest.approx(transitions[1].event.q_vpwr_fc, rel=1e-6)
    assert transitions[0].t_out_ps == transitions[0].t_in_ps


# figures


def test_droop_shift_at_one_point_and_its_threshold():
    # the model moves the period by 60 ps where ngspice moves it by 80 ps: 25% off
    assert droop.shift_error_pct(800.0, 860.0, 850.0, 930.0) == pytest.approx(25.0)
    assert droop.shift_error_pct(800.0, 900.0, 850.0, 930.0) == pytest.approx(25.0)

    # a shift of 2% of the ideal period is not judged, just past it is
    assert droop.shift_error_pct(800.0, 800.0, 1000.0, 1020.0) is None
    assert droop.shift_error_pct(800.0, 800.0, 1000.0, 1020.1) == pytest.approx(100.0)


def test_droop_share_at_one_point_and_its_threshold():
    # the model's 60 ps of drop against a 100 ps gap is 60%
    assert droop.droop_share_pct(800.0, 860.0, 830.0, 930.0) == pytest.approx(60.0)

    # a gap of 5% of the ngspice period is not printed, just past it is
    assert droop.droop_share_pct(800.0, 860.0, 950.0, 1000.0) is None
    assert droop.droop_share_pct(800.0, 860.0, 949.9, 1000.0) == pytest.approx(60.0 / 50.1 * 100.0)


def test_bench_figures_leave_out_what_is_not_judged():
    periods = {"period_sta_ps": 1495.0, "period_kit_ps": 1262.0, "period_flat_ps": 1486.0, "period_droop_ps": 1499.0,
               "period_spice_ideal_ps": 1581.0, "period_spice_rail_ps": 1594.0}
    found = rings.figures(periods, 1499.0005)
    assert "droop_shift_error_pct" not in found and "droop_share_pct" in found
    assert found["period_error_pct"] == pytest.approx(100.0 * 95.0 / 1594.0)
    assert found["sta_error_pct"] == pytest.approx(100.0 * 86.0 / 1581.0)
    assert found["sdf_period_error_ps"] == pytest.approx(0.0005)


# the ring report and stale ring results


class FakeBench:
    """rings.run stood in for: each cell's figures, or a failure for the cells named in `failing`."""

    def __init__(self, monkeypatch, build):
        self.failing, self.period = set(), 1000.0
        monkeypatch.setattr(rings, "BUILD", build)
        monkeypatch.setattr(rings, "run", self.run)
        monkeypatch.setattr(rings.kit, "netlist_ports", lambda *arguments: [])
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def run(self, cell, corner, folder, header=None, netlist=None, log=print, setup=None):
        if cell.name in self.failing:
            raise RunError(f"the ring of {cell.name} failed")
        sdf = folder / f"{cell.name}.sdf"
        sdf.write_text(f"(DELAYFILE {self.period})\n")
        periods = {"period_sta_ps": self.period, "period_kit_ps": self.period, "period_flat_ps": self.period,
                   "period_droop_ps": self.period, "period_spice_ideal_ps": self.period,
                   "period_spice_rail_ps": self.period}
        return rings.figures(periods, self.period), {"far": 2.0, "loop": 1.0}, sdf


def bench_report(build):
    return (build / "reports" / "rings.txt").read_text()


@pytest.fixture
def benched(monkeypatch, tmp_path):
    """A stood-in bench, and a run of it on nand3_1 and clkinv_8 that stored both cells' results."""
    bench = FakeBench(monkeypatch, tmp_path)
    data, cells = config.load_cells()
    corner = config.load_corners()["tt_025C_1v80"]
    chosen = [cells[name] for name in ("nand3_1", "clkinv_8")]
    rings.main(chosen, data, cells, corner)
    return bench, lambda names: rings.main([cells[name] for name in names], data, cells, corner)


def test_single_cell_bench_keeps_the_others_in_the_report(benched, tmp_path):
    bench, run = benched
    bench.period = 1234.5
    run(["nand3_1"])
    text = bench_report(tmp_path)
    print(text)
    assert "nand3_1: ngspice 1234.5 ps" in text and "clkinv_8: ngspice 1000.0 ps" in text


def test_failed_bench_removes_the_cells_results_and_marks_the_report(benched, tmp_path):
    bench, run = benched
    assert rings.result_path("clkinv_8", tmp_path).is_file() and rings.sdf_path("clkinv_8", tmp_path).is_file()
    bench.failing = {"clkinv_8"}
    with pytest.raises(RunError, match="the ring of clkinv_8 failed"):
        run(["nand3_1", "clkinv_8"])
    text = bench_report(tmp_path)
    print(text)
    assert not rings.result_path("clkinv_8", tmp_path).exists() and not rings.sdf_path("clkinv_8", tmp_path).exists()
    assert "clkinv_8: no current result" in text and "nand3_1: ngspice 1000.0 ps" in text


def test_interrupted_ring_spice_removes_its_old_result(monkeypatch, tmp_path):
    path = ring.ring_path("clkinv_8", "far", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("{}")

    def interrupted(*arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(ring, "run_spice", interrupted)
    with pytest.raises(KeyboardInterrupt):
        ring.write_spice(CELL, config.load_corners()["tt_025C_1v80"], "far", tmp_path)
    assert not path.exists()


# sign-off and SDF


def sta_text(tmp_path, script):
    (tmp_path / "run.tcl").write_text(script)
    done = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    return text


def test_sta_period_is_the_sum_of_the_22_stage_delays(tmp_path):
    period, delays, text = sta.period(CELL, store.library_path("tt_025C_1v80"), {"rise": 30.0, "fall": 25.0}, tmp_path)
    assert sorted(delays) == list(range(1, ring.STAGES + 1))
    total = sum(sum(arcs.values()) for arcs in delays.values())
    print(f"period {period:.4f} ps, sum of the stage delays {total:.4f} ps")
    assert period == pytest.approx(total, abs=0.01)
    assert 700.0 < period < 1000.0


def test_sdf_of_a_chain_is_read_back_with_its_delays(tmp_path):
    given = {1: {"rise": 11.0, "fall": 13.0}, 2: {"rise": 17.0, "fall": 19.0}, 3: {"rise": 23.0, "fall": 29.0}}
    sta.write_sdf(CELL, given, tmp_path / "chain.sdf")
    (tmp_path / "chain.v").write_text(
        "module ring (cut, back);\n  input cut;\n  output back;\n  wire s1, s2;\n"
        f"  {CELL.full_name} X1 (.A(cut), .Y(s1));\n  {CELL.full_name} X2 (.A(s1), .Y(s2));\n"
        f"  {CELL.full_name} X3 (.A(s2), .Y(back));\nendmodule\n")
    text = sta_text(tmp_path, f"read_liberty {store.library_path('tt_025C_1v80')}\nread_verilog chain.v\n"
                              "link_design ring\nread_sdf chain.sdf\n"
                              "report_checks -rise_from [get_ports cut] -unconstrained -digits 6\n"
                              "report_checks -fall_from [get_ports cut] -unconstrained -digits 6\n")
    assert not re.search(r"^(Warning|Error)", text, re.M), text
    arrivals = [float(value) for value in re.findall(r"^\s*([\d.]+)\s+data arrival time", text, re.M)]

    # a rising input makes X1 fall, X2 rise and X3 fall; the chain's SDF gives those edges
    assert arrivals == pytest.approx([(13.0 + 17.0 + 29.0) / 1000, (11.0 + 19.0 + 23.0) / 1000], abs=1e-6)


def test_report_of_a_missing_path_fails():
    with pytest.raises(RunError, match="0 paths"):
        sta.parse("ring path from rise\nNo paths found.\nring path from fall\nNo paths found.\n")
