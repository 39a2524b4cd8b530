"""Rail cases, the rail solver and the ring's measurement"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from ucell_droop import config, playback, rail, ring
from ucell_droop.errors import RunError, UsageError

CELL = config.get_cell("clkinv_8")
OHM_PER_UM = 0.125 / 0.48
CORNER = config.load_corners()["tt_025C_1v80"]


def case_file(tmp_path, text, name="case"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


# cases


def test_resistance_per_micron_comes_from_the_kit():
    assert rail.ohm_per_um(CELL) == pytest.approx(OHM_PER_UM)


def test_far_case_places_eleven_abutted_cells():
    case = rail.load_case("far", CELL, 11)
    assert case.x_um[:3] == pytest.approx((0.0, 5.98, 11.96))
    assert case.length_um == pytest.approx(65.78)
    assert case.straps == (rail.Strap(-200.0, 1.0),)


STRAP = "[[strap]]\nat_um = -10.0\nresistance_ohm = 1.0\n"
BAD_CASES = {
    "off the row": ("x_um = [0.0, 62.0]\nlength_um = 65.0\n" + STRAP, "lies off the row"),
    "overlap": ("x_um = [0.0, 3.0]\n" + STRAP, "overlap"),
    "no strap": ("x_um = [0.0, 5.98]\n", "has no strap"),
    "non-positive length": ("length_um = 0.0\n" + STRAP, "length_um must be a finite positive number, not 0.0"),
    "non-positive strap": ("[[strap]]\nat_um = -10.0\nresistance_ohm = 0.0\n",
                           "strap 1: resistance_ohm must be a finite positive number, not 0.0"),
    "garbled": ("[[strap]\nat_um = 1\n", "can't read"),
    "misspelt x_um": ("xum = [0.0, 5.98]\n" + STRAP, "unknown key xum"),
    "misspelt resistance": ("[[strap]]\nat_um = -10.0\nresistence_ohm = 5.0\n", "strap 1: unknown key resistence_ohm"),
    "both positions": ("[[strap]]\nat = \"start\"\nat_um = 3.0\nresistance_ohm = 1.0\n", "strap 1: give at_um or at"),
    "neither position": ("[[strap]]\nresistance_ohm = 1.0\n", "strap 1: give at_um or at"),
    "unknown end": ("[[strap]]\nat = \"middle\"\nresistance_ohm = 1.0\n", "at must be \"start\" or \"end\", not 'middle'"),
    "no resistance": ("[[strap]]\nat_um = -10.0\n", "strap 1: no resistance_ohm"),
    "nan resistance": ("[[strap]]\nat_um = -10.0\nresistance_ohm = nan\n", "resistance_ohm must be a finite positive"),
    "inf resistance": ("[[strap]]\nat_um = -10.0\nresistance_ohm = inf\n", "resistance_ohm must be a finite positive"),
    "text resistance": ("[[strap]]\nat_um = -10.0\nresistance_ohm = \"1\"\n", "resistance_ohm must be a finite positive"),
    "nan at_um": ("[[strap]]\nat_um = nan\nresistance_ohm = 1.0\n", "at_um must be a finite number, not nan"),
    "nan length": ("length_um = nan\n" + STRAP, "length_um must be a finite positive number, not nan"),
    "nan x_um": ("x_um = [0.0, nan]\n" + STRAP, r"x_um\[1\] must be a finite number"),
    "strap a number": ("strap = 5\n", "strap must be a list of \\[\\[strap\\]\\] tables, not 5"),
    "too many straps": ("[[strap]]\nat_um = -10.0\nresistance_ohm = 1.0\n" * (rail.MOST_STRAPS + 1),
                        f"has {rail.MOST_STRAPS + 1} straps, more than {rail.MOST_STRAPS}"),
}


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_bad_case_fails_naming_it(tmp_path, name):
    text, message = BAD_CASES[name]
    with pytest.raises(UsageError, match=message):
        rail.load_case(case_file(tmp_path, text), CELL, 2)


def test_missing_case_fails(tmp_path):
    with pytest.raises(UsageError, match="missing"):
        rail.load_case(tmp_path / "none.toml", CELL, 2)


# solver


def two_taps(tmp_path, capacitance=0.0):
    """Two clkinv_8 cells 100 um from a 2 ohm strap, abutted."""
    case = rail.load_case(case_file(tmp_path, "[[strap]]\nat_um = -100.0\nresistance_ohm = 2.0\n"), CELL, 2)
    return rail.build(case, OHM_PER_UM, capacitance)


def test_dc_drop_at_two_taps_against_i_times_r(tmp_path):
    row = two_taps(tmp_path)
    first, second = 3e-3, 1e-3
    vpwr_a, vgnd_a = np.zeros((row.nodes, 5)), np.zeros((row.nodes, 5))
    vpwr_a[row.taps[0]], vpwr_a[row.taps[1]] = first, second
    vgnd_a[row.taps[0]], vgnd_a[row.taps[1]] = first, second
    vpwr, vgnd = rail.solve(row, 1e-12, vpwr_a, vgnd_a, 1.8)

    # in closed form: both currents cross the strap and 102.99 um of rail, the second tap's 5.98 um more
    shared = (first + second) * (2.0 + OHM_PER_UM * (100.0 + 2.99))
    own = second * OHM_PER_UM * 5.98
    print(f"VPWR drop at the taps {1.8 - vpwr[row.taps, -1]} V against {shared} and {shared + own} V")
    assert 1.8 - vpwr[row.taps[0], -1] == pytest.approx(shared, rel=1e-4)
    assert 1.8 - vpwr[row.taps[1], -1] == pytest.approx(shared + own, rel=1e-4)
    assert vgnd[row.taps[0], -1] == pytest.approx(shared, rel=1e-4)
    assert vgnd[row.taps[1], -1] == pytest.approx(shared + own, rel=1e-4)


def direct(row, step_s, vpwr_a, vgnd_a, vdd):
    """Backward Euler by a direct sparse solve at every step."""
    nodes, steps = vpwr_a.shape
    solver = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(rail.system(row, step_s)))
    storage = row.capacitance / step_s
    state = np.concatenate([np.full(nodes, vdd), np.zeros(nodes)])
    result = np.empty((2 * nodes, steps))
    for step in range(steps):
        history = state[:nodes] - state[nodes:]
        state = solver.solve(np.concatenate([row.strap * vdd + storage * history - vpwr_a[:, step],
                                             -storage * history + vgnd_a[:, step]]))
        result[:, step] = state
    return result[:nodes], result[nodes:]


def pulses(row, steps):
    """Unequal triangular pulses at every tap, VGND's later than VPWR's."""
    vpwr_a, vgnd_a = np.zeros((row.nodes, steps)), np.zeros((row.nodes, steps))
    shape = np.concatenate([np.linspace(0, 1, 20), np.linspace(1, 0, 20)])
    for number, node in enumerate(row.taps):
        start = 10 + 37 * number
        vpwr_a[node, start:start + 40] = (1.0 + 0.3 * number) * 1e-3 * shape
        vgnd_a[node, start + 15:start + 55] = (0.7 + 0.2 * number) * 1e-3 * shape
    return vpwr_a, vgnd_a


def test_solver_against_a_direct_solve():
    row = rail.build(rail.load_case("far", CELL, 11), OHM_PER_UM, 18e-15)
    vpwr_a, vgnd_a = pulses(row, 600)
    vpwr, vgnd = rail.solve(row, 0.5e-12, vpwr_a, vgnd_a, 1.8)
    exact_vpwr, exact_vgnd = direct(row, 0.5e-12, vpwr_a, vgnd_a, 1.8)
    error = max(np.max(np.abs(vpwr - exact_vpwr)), np.max(np.abs(vgnd - exact_vgnd)))
    print(f"largest difference from the direct solve: {error * 1e6:.3f} uV; lowest supply {np.min(vpwr - vgnd):.4f} V")
    assert error <= 1e-6
    assert np.min(vpwr - vgnd) < 1.75


def test_solver_fails_just_past_the_sweep_count():
    row = rail.build(rail.load_case("far", CELL, 11), OHM_PER_UM, 18e-15)
    vpwr_a, vgnd_a = pulses(row, 600)
    with pytest.raises(RunError, match=r"after 2 sweeps; the last sweep moved a node by [0-9.e-]+ V"):
        rail.solve(row, 0.5e-12, vpwr_a, vgnd_a, 1.8, most_sweeps=2)


def test_placed_waveform_keeps_its_charge():
    edges = np.array([1.2e-12, 2.0e-12, 3.7e-12])
    current = np.array([2e-3, -1e-3])
    placed = rail.place(10, 0.5e-12, edges, current)
    assert np.sum(placed) * 0.5e-12 == pytest.approx(2e-3 * 0.8e-12 - 1e-3 * 1.7e-12)


# ring measurement


def ramp(time, moment, slew, rising):
    """A node that crosses its middle at `moment` with a 20-80% time of `slew`."""
    full = slew / 0.6
    share = np.clip((time - moment) / full + 0.5, 0.0, 1.0)
    return 1.8 * (share if rising else 1.0 - share)


def ring_nodes(periods, delay=20e-12, slew=30e-12):
    """Node voltages of an inverting ring whose periods are given; s1 rises at the start of each."""
    time = np.linspace(0.0, sum(periods) + 1e-9, 200001)
    nodes = {}
    for stage in range(ring.STAGES):
        shift = ((stage - 1) % ring.STAGES) * delay
        value = np.full_like(time, 1.8 if stage % 2 == 0 else 0.0)
        moment = 100e-12
        for period in periods:
            first, second = moment + shift, moment + shift + period / 2
            value = np.where(time >= first - slew, ramp(time, first, slew, stage % 2 == 1), value)
            value = np.where(time >= second - slew, ramp(time, second, slew, stage % 2 == 0), value)
            moment += period
        nodes[f"s{stage}"] = value
    return time, nodes


def test_ring_period_is_the_mean_of_the_last_three():
    # the last rising edge starts a period that the run does not finish
    periods = [500e-12] * 4 + [510e-12, 520e-12, 540e-12, 600e-12]
    time, nodes = ring_nodes(periods)
    found = ring.measure(time, nodes, [("supply", "0")] * ring.STAGES, 1.8)
    assert found["periods_ps"] == pytest.approx([510.0, 520.0, 540.0], abs=0.01)
    assert found["period_ps"] == pytest.approx(523.333, abs=0.01)

    # events: every stage's input edge and the edge it caused, with both slews
    start, stop = found["window_ps"]
    judged = [event for event in found["events"] if event["stage"] == 2 and start <= event["t_in_ps"] < stop]
    assert len(judged) == 6
    for event in judged:
        assert event["t_out_ps"] - event["t_in_ps"] == pytest.approx(20.0, abs=0.01)
        assert event["input_slew_ps"] == pytest.approx(30.0, abs=0.01)
    assert {event["input_edge"] for event in found["events"]} == {"rise", "fall"}


def test_ring_with_too_few_periods_fails():
    time, nodes = ring_nodes([500e-12] * 5)
    with pytest.raises(RunError, match="fewer than 6"):
        ring.measure(time, nodes, [("supply", "0")] * ring.STAGES, 1.8)


@pytest.mark.parametrize("dip_first", [True, False])
def test_tap_lowest_and_mean_supply_in_either_order(dip_first):
    time, nodes = ring_nodes([500e-12] * 7)
    taps = [(f"vp{index}", f"vg{index}") for index in range(ring.STAGES)]
    for index in range(ring.STAGES):
        nodes[f"vp{index}"] = np.full_like(time, 1.75)
        nodes[f"vg{index}"] = np.full_like(time, 0.02)
    start = 100e-12 + 4 * 500e-12
    dips = (0.10, 0.05) if dip_first else (0.05, 0.10)
    for index, depth in zip((3, 7), dips):
        nodes[f"vp{index}"] = np.where((time > start + 100e-12) & (time < start + 200e-12), 1.75 - depth, 1.75)
    found = ring.measure(time, nodes, taps, 1.8)
    lowest = {tap["stage"]: tap["min_v"] for tap in found["taps"]}
    assert lowest[4] == pytest.approx(1.73 - dips[0], abs=1e-6)
    assert lowest[8] == pytest.approx(1.73 - dips[1], abs=1e-6)
    assert min(lowest.values()) == pytest.approx(1.63, abs=1e-6)
    assert found["taps"][0]["mean_v"] == pytest.approx(1.73, abs=1e-6)


def test_garbled_or_missing_ring_file_fails(tmp_path):
    with pytest.raises(RunError, match="no ngspice ring"):
        ring.load_spice(CELL, "far", tmp_path)
    path = ring.ring_path("clkinv_8", "far", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"period_ps": 900.0}))
    with pytest.raises(RunError, match="can't be read"):
        ring.load_spice(CELL, "far", tmp_path)
    path.write_text("{ not json")
    with pytest.raises(RunError, match="can't be read"):
        ring.load_spice(CELL, "far", tmp_path)


def test_ring_file_of_a_changed_case_is_refused(tmp_path):
    case = case_file(tmp_path, "[[strap]]\nat_um = -100.0\nresistance_ohm = 2.0\n", "mine")
    path = ring.ring_path("clkinv_8", case, tmp_path)
    assert path.name == f"clkinv_8_{rail.case_name(case)}_spice.json" and path.name.startswith("clkinv_8_mine.")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"period_ps": 900.0, "events": [], "taps": [], "rail": ring.rail_record(CELL, case)}))
    assert ring.load_spice(CELL, case, tmp_path)["period_ps"] == 900.0
    case.write_text("[[strap]]\nat_um = -100.0\nresistance_ohm = 3.0\n")
    with pytest.raises(RunError, match="another version of the rail case mine"):
        ring.load_spice(CELL, case, tmp_path)


class ShortRings:
    """ngspice stood in for by rings that make `made` periods in the stop time until it reaches `enough_ps`."""

    def __init__(self, monkeypatch, enough_ps):
        self.stops, self.enough_ps = [], enough_ps
        monkeypatch.setattr(ring.store, "load_char", lambda *arguments: ({}, {}))
        monkeypatch.setattr(ring, "estimate", lambda *arguments: (1000.0, 50.0))
        monkeypatch.setattr(ring, "render", self.render)
        monkeypatch.setattr(ring.ngspice, "run", lambda *arguments: None)
        monkeypatch.setattr(ring.ngspice, "read_raw", lambda path: ({"time": np.zeros(2)}, {}))
        monkeypatch.setattr(ring, "measure", self.measure)

    def render(self, *arguments, stop_ps=None, **keywords):
        self.stops.append(stop_ps)
        return "", []

    def measure(self, *arguments):
        if self.stops[-1] < self.enough_ps:
            raise ring.ShortRun(4)
        return {"period_ps": 1500.0}


def test_ring_slowed_by_its_rail_is_run_longer(monkeypatch, tmp_path):
    rings = ShortRings(monkeypatch, 12_000.0)
    found = ring.run_spice(CELL, CORNER, "far", tmp_path)
    assert rings.stops == [8000.0, 16000.0]
    assert found["period_ps"] == 1500.0 and found["case"] == "far"


def test_ring_slowed_past_every_retry_says_so(monkeypatch, tmp_path):
    rings = ShortRings(monkeypatch, 1e9)
    with pytest.raises(RunError, match=r"made 4 periods in 64000 ps, fewer than 6, after 3 longer runs: its drop "
                                       r"slowed it past the stop time"):
        ring.run_spice(CELL, CORNER, "far", tmp_path)
    assert rings.stops == [8000.0, 16000.0, 32000.0, 64000.0]


# playback figures


def test_droop_ratio_just_past_each_limit():
    # a 50 mV droop is judged by 10%, a 10 mV droop by 2 mV
    assert playback.droop_ratio(1.8 - 0.0549, 1.75, 1.8) < 1.0
    assert playback.droop_ratio(1.8 - 0.0551, 1.75, 1.8) > 1.0
    assert playback.droop_ratio(1.8 - 0.0119, 1.79, 1.8) < 1.0
    assert playback.droop_ratio(1.8 - 0.0121, 1.79, 1.8) > 1.0
    assert playback.droop_ratio(1.8 - 0.0449, 1.75, 1.8) > 1.0


def test_strapped_case_feeds_both_ends_of_any_row():
    for name, length in (("clkinv_8", 65.78), ("nand3_1", 20.24)):
        case = rail.load_case("strapped", config.get_cell(name), 11)
        assert [strap.at_um for strap in case.straps] == pytest.approx([0.0, length])


LARGE_ROW = """
import resource
resource.setrlimit(resource.RLIMIT_AS, ({limit}, {limit}))
import numpy as np
from ucell_droop import config, rail

cell = config.get_cell("clkinv_8")
before = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
width = 5.98
# 19,989 straps left of eleven abutted cells, 1 and 20 um apart in turn, so that half the joints are weak
gaps = np.where(np.arange(19989) % 2, 20.0, 1.0)
straps = tuple(rail.Strap(-float(at), 1.0) for at in np.cumsum(gaps))
case = rail.Case("large", tuple(index * width for index in range(11)), width, 11 * width, straps)
row = rail.build(case, rail.ohm_per_um(cell), 18e-15)
vpwr_a, vgnd_a = np.zeros((row.nodes, 1)), np.zeros((row.nodes, 1))
vpwr_a[row.taps], vgnd_a[row.taps] = 1e-3, 1e-3
vpwr, vgnd = rail.solve(row, 1e-12, vpwr_a, vgnd_a, 1.8)
after = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(row.nodes, int(rail.groups(row)[-1]) + 1, before, after, float(np.min(vpwr - vgnd)))
"""


def test_twenty_thousand_node_row_solves_a_step_in_little_memory():
    # a dense matrix of this row's 40,000 unknowns would take 12.8 GB; the process may map 2 GB
    # and its peak resident memory may grow by 100 MB
    done = subprocess.run([sys.executable, "-c", LARGE_ROW.format(limit=2 << 30)], capture_output=True, text=True,
                          env=dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1"), timeout=600)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    nodes, group_count, before, after, lowest = done.stdout.split()
    assert int(nodes) == 20_000 and int(group_count) > 9_000
    assert (int(after) - int(before)) / 1024 <= 100.0
    assert 1.0 < float(lowest) < 1.8
