"""CCS vectors and receiver capacitance on waveforms whose answers are known"""

import numpy as np
import pytest

from ucell_droop import ccs, measure
from ucell_droop.errors import RunError

VDD = 1.8
LOAD_F = 20e-15
STEP_S = 0.5e-12


def charging(start_s, rising=True, width_s=60e-12, length_s=600e-12):
    """The load's voltage under a raised-cosine current from start_s lasting width_s, which carries exactly
    C times vdd; the peak current is 2 C vdd over width_s."""
    time = np.arange(0.0, length_s, STEP_S) + 1e-9
    phase = np.clip((time - 1e-9 - start_s) / width_s, 0.0, 1.0)
    share = phase - np.sin(2 * np.pi * phase) / (2 * np.pi)
    return time, VDD * share if rising else VDD * (1.0 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_vector_keeps_the_charge_and_the_peak(rising):
    time, voltage = charging(100e-12, rising)
    vector = ccs.vector(time, voltage, LOAD_F, VDD, 1e-9, rising)
    charge = np.trapezoid(vector.current_a, vector.time_s)
    peak = 2.0 * LOAD_F * VDD / 60e-12
    print(f"{len(vector.time_s)} points, charge {charge * 1e15:.4f} fC, peak {np.max(np.abs(vector.current_a)) * 1e3:.4f} mA "
          f"against {peak * 1e3:.4f} mA")
    assert len(vector.time_s) <= ccs.MOST_POINTS
    assert abs(abs(charge) / (LOAD_F * VDD) - 1.0) <= ccs.CHARGE_TOLERANCE
    assert np.sign(charge) == (1 if rising else -1)
    assert np.max(np.abs(vector.current_a)) == pytest.approx(peak, rel=0.01)

    # it starts a step before the current reaches 1% of its peak (1.91 ps in) and ends at the charge's
    # 99.5% point (54.49 ps in)
    assert 101.91e-12 - 1.5 * STEP_S <= vector.time_s[0] <= 101.91e-12
    assert vector.time_s[-1] == pytest.approx(154.49e-12, abs=STEP_S)


def test_vector_starts_where_a_slow_lead_in_carries_its_charge():
    # the output leans 2% of the swing in over 250 ps at a current far below 1% of the edge's peak,
    # then switches: the vector starts before the lead-in's charge passes 0.1% of C times vdd and holds it
    time = np.arange(0.0, 1000e-12, STEP_S) + 1e-9
    lead = 0.02 * np.clip((time - 1e-9 - 50e-12) / 250e-12, 0.0, 1.0)
    phase = np.clip((time - 1e-9 - 300e-12) / 60e-12, 0.0, 1.0)
    share = lead + 0.98 * (phase - np.sin(2 * np.pi * phase) / (2 * np.pi))
    vector = ccs.vector(time, VDD * (1.0 - share), LOAD_F, VDD, 1e-9, False)
    # the lead-in's charge passes 0.1% of C times vdd 12.5 ps after it starts
    assert 50e-12 <= vector.time_s[0] <= 62.5e-12
    assert abs(np.trapezoid(vector.current_a, vector.time_s)) / (LOAD_F * VDD) == pytest.approx(1.0, abs=ccs.CHARGE_TOLERANCE)

    # a lead-in just under the charge's share does not move the start off the main edge
    lead = 0.0009 * np.clip((time - 1e-9 - 50e-12) / 250e-12, 0.0, 1.0)
    share = lead + (1 - 0.0009) * (phase - np.sin(2 * np.pi * phase) / (2 * np.pi))
    vector = ccs.vector(time, VDD * (1.0 - share), LOAD_F, VDD, 1e-9, False)
    assert vector.time_s[0] > 290e-12


def test_vectors_of_one_slew_share_their_time_frame():
    # the testbench's second edge comes at a time that depends on the load, so the ramp starts differ
    time, voltage = charging(100e-12)
    first = ccs.vector(time, voltage, LOAD_F, VDD, 1e-9, True)
    moved = ccs.vector(time + 7.5e-9, voltage, LOAD_F, VDD, 1e-9 + 7.5e-9, True)
    # the times agree to one unit of the fifth digit that the library prints, 0.01 ps here
    assert moved.time_s == pytest.approx(first.time_s, abs=1.01e-14)
    assert moved.current_a == pytest.approx(first.current_a)


def test_vector_just_past_its_charge_tolerance_fails():
    time, voltage = charging(100e-12)
    vector = ccs.vector(time, voltage, LOAD_F, VDD, 1e-9, True)
    charge = abs(np.trapezoid(vector.current_a, vector.time_s))
    for scale, passes in ((0.9995 * (1 + ccs.CHARGE_TOLERANCE) * LOAD_F * VDD / charge, True),
                          (1.0005 * (1 + ccs.CHARGE_TOLERANCE) * LOAD_F * VDD / charge, False),
                          (1.0005 * (1 - ccs.CHARGE_TOLERANCE) * LOAD_F * VDD / charge, True),
                          (0.9995 * (1 - ccs.CHARGE_TOLERANCE) * LOAD_F * VDD / charge, False)):
        scaled = ccs.Vector(vector.time_s, vector.current_a * scale)
        if passes:
            ccs.check(scaled, LOAD_F, VDD)
        else:
            with pytest.raises(RunError, match="integrates to"):
                ccs.check(scaled, LOAD_F, VDD)


def test_waveform_that_never_reaches_its_charge_fails():
    # the window ends before the output has taken 99.5% of C times vdd
    time, voltage = charging(100e-12)
    cut = time < 1e-9 + 150e-12
    with pytest.raises(RunError, match="never 99.5% of C times vdd"):
        ccs.vector(time[cut], voltage[cut], LOAD_F, VDD, 1e-9, True)


def test_output_that_moves_the_wrong_way_fails():
    time, voltage = charging(100e-12, rising=False)
    with pytest.raises(RunError, match="no current"):
        ccs.vector(time, voltage, LOAD_F, VDD, 1e-9, True)


def test_garbled_waveform_fails():
    time, voltage = charging(100e-12)
    voltage[400] = np.nan
    with pytest.raises(RunError):
        ccs.vector(time, voltage, LOAD_F, VDD, 1e-9, True)


def test_simplified_points_stay_on_the_waveform():
    time, voltage = charging(100e-12, width_s=200e-12)
    middle, current = ccs.load_current(time, voltage, LOAD_F)
    kept = ccs.simplify(middle, current, 0.02 * current.max(), 0.002 * LOAD_F * VDD)
    fitted = np.interp(middle, middle[kept], current[kept])
    assert np.max(np.abs(fitted - current)) <= 0.02 * current.max()
    assert len(kept) < len(middle) / 10


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_halves_in_order_for_either_edge(rising):
    # 3 fF below 50% of the swing and 5 fF above it, on a 100 ps ramp
    ramp, start = 100e-12, 1e-9
    time = np.linspace(0.0, 2e-9, 20001)
    voltage = np.clip((time - start) / ramp, 0.0, 1.0) * VDD
    if not rising:
        voltage = VDD - voltage
    level = voltage if rising else VDD - voltage
    capacitance = np.where(level < 0.5 * VDD, 3e-15, 5e-15)
    current = capacitance * np.gradient(voltage, time)
    first, second = measure.receiver_capacitance(time, current, start, ramp, VDD, rising)
    print(f"{'rise' if rising else 'fall'}: {first * 1e15:.3f} fF then {second * 1e15:.3f} fF")
    assert first == pytest.approx(3e-15, rel=0.01)
    assert second == pytest.approx(5e-15, rel=0.01)
