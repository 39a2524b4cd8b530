"""Rail cases, the rail solver and the ring's measurement"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from ucell_droop import config, droop, playback, rail, ring
from ucell_droop.errors import RunError, UsageError
from ucell_droop.model import Event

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
    "both positions": ("[[strap]]\nat = \"start\"\nat_um = 3.0\nresistance_ohm = 1.0\n", "strap 1: give at_um, at"),
    "position and pitch": ("[[strap]]\nat_um = 3.0\nevery_cells = 1\nresistance_ohm = 1.0\n", "strap 1: give at_um, at"),
    "neither position": ("[[strap]]\nresistance_ohm = 1.0\n", "strap 1: give at_um, at \\(\"start\" or \"end\"\\) or "
                         "every_cells, exactly one"),
    "zero pitch": ("[[strap]]\nevery_cells = 0\nresistance_ohm = 1.0\n", "every_cells must be a whole number from 1, not 0"),
    "fractional pitch": ("[[strap]]\nevery_cells = 1.5\nresistance_ohm = 1.0\n", "every_cells must be a whole number"),
    "true pitch": ("[[strap]]\nevery_cells = true\nresistance_ohm = 1.0\n", "every_cells must be a whole number"),
    "text pitch": ("[[strap]]\nevery_cells = \"5\"\nresistance_ohm = 1.0\n", "every_cells must be a whole number"),
    "pitch without resistance": ("[[strap]]\nevery_cells = 1\n", "strap 1: no resistance_ohm"),
    "too many pitched straps": ("[[strap]]\nevery_cells = 1\nresistance_ohm = 1.0\n" * 21,
                                f"has 21000 straps, more than {rail.MOST_STRAPS}", 1001),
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
    text, message, *cells = BAD_CASES[name]
    with pytest.raises(UsageError, match=message):
        rail.load_case(case_file(tmp_path, text), CELL, cells[0] if cells else 2)


def test_pitched_straps_land_on_every_nth_cell_edge(tmp_path):
    # eleven abutted cells strapped every 5 cells: at the left edges of the sixth and the eleventh
    case = rail.load_case("pitched", CELL, 11)
    assert [strap.at_um for strap in case.straps] == pytest.approx([0.0, 65.78])
    pitched = case_file(tmp_path, "[[strap]]\nevery_cells = 5\nresistance_ohm = 2.0\n")
    found = rail.load_case(pitched, CELL, 11)
    print(f"straps every 5 of 11 cells at {[strap.at_um for strap in found.straps]} um")
    assert [strap.at_um for strap in found.straps] == pytest.approx([5 * 5.98, 10 * 5.98])
    assert {strap.resistance_ohm for strap in found.straps} == {2.0}

    # cells given out of order are counted along the row
    shuffled = case_file(tmp_path, "x_um = [11.96, 0.0, 5.98]\n[[strap]]\nevery_cells = 1\nresistance_ohm = 2.0\n",
                         "shuffled")
    assert [strap.at_um for strap in rail.load_case(shuffled, CELL, 3).straps] == pytest.approx([5.98, 11.96])

    # every cell of a 1001-stage row, and every 25th of the committed case
    assert len(rail.load_case(case_file(tmp_path, "[[strap]]\nevery_cells = 1\nresistance_ohm = 2.0\n", "each"),
                              CELL, 1001).straps) == 1000
    assert len(rail.load_case("pitched", CELL, 1001).straps) == 2 + 40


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
    vpwr, vgnd = solve(row, 1e-12, vpwr_a, vgnd_a, 1.8)

    # in closed form: both currents cross the strap and 102.99 um of rail, the second tap's 5.98 um more
    shared = (first + second) * (2.0 + OHM_PER_UM * (100.0 + 2.99))
    own = second * OHM_PER_UM * 5.98
    print(f"VPWR drop at the taps {1.8 - vpwr[row.taps, -1]} V against {shared} and {shared + own} V")
    assert 1.8 - vpwr[row.taps[0], -1] == pytest.approx(shared, rel=1e-4)
    assert 1.8 - vpwr[row.taps[1], -1] == pytest.approx(shared + own, rel=1e-4)
    assert vgnd[row.taps[0], -1] == pytest.approx(shared, rel=1e-4)
    assert vgnd[row.taps[1], -1] == pytest.approx(shared + own, rel=1e-4)


def solve(row, step_s, vpwr_a, vgnd_a, vdd, chunk_steps=rail.CHUNK_STEPS):
    """VPWR and VGND at every node and step (nodes by steps) from the solver, chunk by chunk, the rails at
    rest at first."""
    solver = rail.Solver(row, step_s, vdd)
    vpwr, vgnd = np.empty(vpwr_a.shape), np.empty(vgnd_a.shape)
    for start in range(0, vpwr_a.shape[1], chunk_steps):
        part = slice(start, start + chunk_steps)
        found = solver.advance(vpwr_a[:, part].T, vgnd_a[:, part].T)
        vpwr[:, part], vgnd[:, part] = found[0].T, found[1].T
    return vpwr, vgnd


def system(row, step_s):
    """The backward Euler node equations of both rails, unknowns [VPWR nodes, VGND nodes], as a sparse
    matrix: each rail is a chain, and the two are joined only through each node's capacitance."""
    storage = row.capacitance / step_s
    diagonal = row.strap + storage + row.forward + np.concatenate([[0.0], row.forward[:-1]])
    chain = scipy.sparse.diags([-row.forward[:-1], diagonal, -row.forward[:-1]], [-1, 0, 1])
    joint = scipy.sparse.diags(-storage)
    return scipy.sparse.bmat([[chain, joint], [joint, chain]], format="csr")


def direct(row, step_s, vpwr_a, vgnd_a, vdd):
    """Backward Euler by a direct sparse solve at every step."""
    nodes, steps = vpwr_a.shape
    solver = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(system(row, step_s)))
    storage = row.capacitance / step_s
    state = np.concatenate([np.full(nodes, vdd), np.zeros(nodes)])
    result = np.empty((2 * nodes, steps))
    for step in range(steps):
        history = state[:nodes] - state[nodes:]
        state = solver.solve(np.concatenate([row.strap * vdd + storage * history - vpwr_a[:, step],
                                             -storage * history + vgnd_a[:, step]]))
        result[:, step] = state
    return result[:nodes], result[nodes:]


def against_direct(row, step_s, vpwr_a, vgnd_a, chunk_steps=rail.CHUNK_STEPS):
    """The solver's rails at 1.8 V and their largest difference from the direct solve at any node and step."""
    vpwr, vgnd = solve(row, step_s, vpwr_a, vgnd_a, 1.8, chunk_steps)
    exact_vpwr, exact_vgnd = direct(row, step_s, vpwr_a, vgnd_a, 1.8)
    return max(np.max(np.abs(vpwr - exact_vpwr)), np.max(np.abs(vgnd - exact_vgnd))), vpwr, vgnd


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
    error, vpwr, vgnd = against_direct(row, 0.5e-12, vpwr_a, vgnd_a)
    print(f"largest difference from the direct solve: {error * 1e6:.3f} uV; lowest supply {np.min(vpwr - vgnd):.4f} V")
    assert error <= 1e-6
    assert np.min(vpwr - vgnd) < 1.75


def five_cells(tmp_path, capacitance):
    """Five clkinv_8 cells abutted from a 1 ohm strap at the row's start."""
    case = rail.load_case(case_file(tmp_path, "[[strap]]\nat = \"start\"\nresistance_ohm = 1.0\n"), CELL, 5)
    return rail.build(case, OHM_PER_UM, capacitance)


def test_five_cells_against_i_times_r_and_a_direct_solve(tmp_path):
    # a draw from VPWR at the third tap and a smaller return into VGND at the fifth, with no capacitance
    row = five_cells(tmp_path, 0.0)
    drawn, returned = 2e-3, 0.5e-3
    vpwr_a, vgnd_a = np.zeros((row.nodes, 3)), np.zeros((row.nodes, 3))
    vpwr_a[row.taps[2]], vgnd_a[row.taps[4]] = drawn, returned
    vpwr, vgnd = solve(row, 1e-12, vpwr_a, vgnd_a, 1.8)

    # in closed form: each current crosses the strap and the rail from 0 to its tap's centre
    third, fifth = 1.0 + OHM_PER_UM * 2.5 * 5.98, 1.0 + OHM_PER_UM * 4.5 * 5.98
    print(f"VPWR at the third tap {vpwr[row.taps[2], -1]:.6f} V against {1.8 - drawn * third:.6f} V, "
          f"VGND at the fifth {vgnd[row.taps[4], -1] * 1e3:.4f} mV against {returned * fifth * 1e3:.4f} mV")
    assert vpwr[row.taps[2], -1] == pytest.approx(1.8 - drawn * third, abs=1e-7)
    assert vgnd[row.taps[4], -1] == pytest.approx(returned * fifth, abs=1e-7)
    assert vgnd[row.taps[2], -1] == pytest.approx(returned * third, abs=1e-7)
    assert vpwr[row.taps[4], -1] == pytest.approx(1.8 - drawn * third, abs=1e-7)

    # with each tap's capacitance the rails meet, and the direct solve of both holds them
    row = five_cells(tmp_path, 18e-15)
    vpwr_a, vgnd_a = pulses(row, 300)
    error, _, _ = against_direct(row, 1e-12, vpwr_a, vgnd_a)
    print(f"five cells with capacitance: {error * 1e9:.4f} nV from the direct solve")
    assert error <= 1e-9


def spread_pulses(row, steps, seed):
    """Three unequal triangular pulses on each rail at every tap, at seeded times inside the steps."""
    generator = np.random.default_rng(seed)
    vpwr_a, vgnd_a = np.zeros((row.nodes, steps)), np.zeros((row.nodes, steps))
    shape = np.concatenate([np.linspace(0, 1, 15), np.linspace(1, 0, 15)])
    for node in row.taps:
        for currents in (vpwr_a, vgnd_a):
            for start in generator.integers(0, steps - len(shape), 3):
                currents[node, start:start + len(shape)] += generator.uniform(0.2, 1.0) * 1e-3 * shape
    return vpwr_a, vgnd_a


@pytest.mark.parametrize("cells", [11, 101, 1001])
@pytest.mark.parametrize("case", ["far", "strapped"])
def test_long_rows_within_a_microvolt_of_a_direct_solve(case, cells):
    row = rail.build(rail.load_case(case, CELL, cells), OHM_PER_UM, 18e-15)
    vpwr_a, vgnd_a = spread_pulses(row, 300, cells)
    scale = {11: 1.0, 101: 0.1, 1001: 0.01}[cells]
    error, vpwr, vgnd = against_direct(row, 1e-12, scale * vpwr_a, scale * vgnd_a, chunk_steps=128)
    print(f"{cells} cells on {case}: {error * 1e6:.2e} uV from the direct solve over 300 steps, "
          f"lowest supply {np.min(vpwr - vgnd):.4f} V")
    assert error <= 1e-6
    assert np.min(vpwr - vgnd) < 1.8 - 0.005


def scaled(solver, share):
    """The solver with each factored chain's inverse scaled by share, an approximate inverse whose sweeps
    leave 1 - share of the error each time."""
    for chain in (solver.sum, solver.difference):
        def solve(right, overwrite=False, exact=chain.solve):
            found = share * exact(right)
            if overwrite:
                right[...] = found
                return right
            return found
        chain.solve = solve
    return solver


@pytest.mark.parametrize("over", [True, False])
def test_residual_just_over_a_microvolt_takes_another_sweep(tmp_path, over):
    # At rest every node of VPWR is at vdd and of VGND at 0, and half the inverse leaves half the
    # error a sweep. After n sweeps the residual through that half inverse is vdd / 2^(n + 1).
    row = five_cells(tmp_path, 18e-15)
    vdd = (1.0001e-6 if over else 0.9999e-6) * 2 ** 21
    solver = scaled(rail.Solver(row, 1e-12, vdd), 0.5)
    vpwr, vgnd = solver.advance(np.zeros((1, row.nodes)), np.zeros((1, row.nodes)))
    print(f"vdd {vdd:.6f} V: {solver.sweeps} sweeps, VPWR {vpwr.min():.6f} V")
    assert solver.sweeps == (21 if over else 20)
    assert vpwr.min() == pytest.approx(vdd, abs=2e-6) and np.max(np.abs(vgnd)) < 2e-6


def test_step_that_never_settles_fails_with_its_residual(tmp_path):
    # twice the inverse flips the error's sign every sweep and never shrinks it
    row = five_cells(tmp_path, 18e-15)
    solver = scaled(rail.Solver(row, 1e-12, 1.8), 2.0)
    with pytest.raises(RunError, match=r"did not settle at step 0 \(0 ps\) in 100 sweeps: its residual is "
                                       r"3\.6 V through the factored chains, over the 1e-06 V limit"):
        solver.advance(np.zeros((1, row.nodes)), np.zeros((1, row.nodes)))


def test_later_chunk_fails_naming_its_own_step(tmp_path):
    row = five_cells(tmp_path, 18e-15)
    solver = rail.Solver(row, 1e-12, 1.8)
    solver.advance(np.zeros((4, row.nodes)), np.zeros((4, row.nodes)))
    scaled(solver, 2.0)
    with pytest.raises(RunError, match=r"at step 4 \(4 ps\)"):
        solver.advance(np.zeros((2, row.nodes)), np.zeros((2, row.nodes)))


def test_unfed_rail_can_not_be_factored():
    with pytest.raises(UsageError, match="connected to no supply"):
        rail.Chain(np.array([1.0, 2.0, 1.0]), np.array([1.0, 1.0]), "a floating chain")


def test_chain_times_its_own_solve_gives_the_right_side():
    chain = rail.Chain(np.array([3.0, 4.0, 5.0, 2.5]), np.array([1.0, 2.0, 0.5]), "a chain")
    right = np.array([[1.0, 0.5, 2.0, -1.0], [-2.0, 3.0, 0.0, 1.5]])
    dense = np.diag([3.0, 4.0, 5.0, 2.5]) - np.diag([1.0, 2.0, 0.5], 1) - np.diag([1.0, 2.0, 0.5], -1)
    for vectors in (right, right[0]):
        assert chain.times(chain.solve(vectors)) == pytest.approx(vectors, abs=1e-12)
        assert chain.times(vectors) == pytest.approx((dense @ vectors.T).T, abs=1e-12)
        assert chain.solve(vectors) == pytest.approx(np.linalg.solve(dense, vectors.T).T, abs=1e-12)

    # an answer written in place, into a C-ordered array and into one that LAPACK must copy
    expected = np.linalg.solve(dense, right.T).T
    for written in (right.copy(), np.asfortranarray(right)):
        assert chain.solve(written, overwrite=True) is written
        assert written == pytest.approx(expected, abs=1e-12)


def test_placed_waveform_keeps_its_charge(tmp_path):
    # a draw of 2 mA for 0.8 ps and a return of 1 mA for 1.7 ps, from 0.9 ps after the input crossing at 0.3 ps
    row = two_taps(tmp_path)
    event = Event(1.0, 1.0, 0.0, 0.0, np.array([0.9, 1.7, 3.4]), np.array([2000.0, -1000.0]),
                  np.array([0.9, 1.7, 3.4]), np.array([2000.0, -1000.0]))
    transition = droop.Transition(2, "A", "Y", "rise", 0.3, 10.0, 1.0, 1.8, event=event)
    vpwr, vgnd = np.zeros((10, row.nodes)), np.zeros((10, row.nodes))
    droop.Placed(row, [transition], step_ps=0.5).add(vpwr, vgnd, 0)
    vpwr, vgnd = vpwr.T, vgnd.T
    print(f"placed at tap 2: {vpwr[row.taps[1]]} A")
    assert np.sum(vpwr) * 0.5e-12 == pytest.approx(2e-3 * 0.8e-12 - 1e-3 * 1.7e-12)
    assert np.sum(vpwr[row.taps[1]]) == pytest.approx(np.sum(vpwr))
    assert vpwr[row.taps[1], 2] == pytest.approx(2e-3 * 0.3 / 0.5) and vpwr[row.taps[1], 6] == pytest.approx(-1e-3)
    assert vgnd == pytest.approx(vpwr)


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
vpwr, vgnd = rail.Solver(row, 1e-12, 1.8).advance(vpwr_a.T, vgnd_a.T)
after = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(row.nodes, before, after, float(np.min(vpwr - vgnd)))
"""


def test_twenty_thousand_node_row_solves_a_step_in_little_memory():
    # a dense matrix of this row's 40,000 unknowns would take 12.8 GB; the process may map 2 GB
    # and its peak resident memory may grow by 100 MB
    done = subprocess.run([sys.executable, "-c", LARGE_ROW.format(limit=2 << 30)], capture_output=True, text=True,
                          env=dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1"), timeout=600)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    nodes, before, after, lowest = done.stdout.split()
    assert int(nodes) == 20_000
    assert (int(after) - int(before)) / 1024 <= 100.0
    assert 1.0 < float(lowest) < 1.8
