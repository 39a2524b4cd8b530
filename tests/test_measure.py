"""Measurement on synthetic waveforms"""

import numpy as np
import pytest

from ucell_droop import measure
from ucell_droop.errors import RunError

VDD = 1.8


def ramp(time, start, duration, rising):
    """A straight edge from one rail to the other."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def test_crossing_rising_and_falling():
    time = np.linspace(0, 100e-12, 1001)
    up = ramp(time, 10e-12, 50e-12, True)
    down = ramp(time, 10e-12, 50e-12, False)

    # check the 50% point of each sense
    assert measure.crossing(time, up, 0.9, True) == pytest.approx(35e-12, abs=1e-16)
    assert measure.crossing(time, down, 0.9, False) == pytest.approx(35e-12, abs=1e-16)

    # check that the wrong sense finds nothing
    with pytest.raises(RunError):
        measure.crossing(time, up, 0.9, False)


def test_crossing_after_skips_earlier_edge():
    time = np.linspace(0, 200e-12, 2001)
    pulse = ramp(time, 10e-12, 20e-12, True) - ramp(time, 100e-12, 20e-12, True) + ramp(time, 150e-12, 20e-12, True)
    assert measure.crossing(time, pulse, 0.9, True) == pytest.approx(20e-12, abs=1e-16)
    assert measure.crossing(time, pulse, 0.9, True, after=50e-12) == pytest.approx(160e-12, abs=1e-16)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.4, 1.4])
    assert measure.crossing(time, value, 0.9, True) == pytest.approx(1.5)


def test_transition_is_twenty_to_eighty_percent():
    time = np.linspace(0, 200e-12, 4001)
    for rising in (True, False):
        edge = ramp(time, 20e-12, 100e-12, rising)
        assert measure.transition(time, edge, VDD, rising, 0.0) == pytest.approx(60e-12, abs=1e-15)


def test_integral_window_ends_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.integral(time, current, 0.5, 2.5) == pytest.approx(0.75 + 2.0 + 0.75)


def synthetic_transient(delay=30e-12, slew_ps=60.0, load=10e-15, leak=1e-9, out_settles=True):
    """An inverter-like transient whose charges are known."""
    time = np.linspace(0, 2e-9, 20001)
    t1, t2, ramp_time = 20e-12, 1e-9, 50e-12
    vin = ramp(time, t1, ramp_time, True) - VDD + ramp(time, t2, ramp_time, False)
    duration = slew_ps * 1e-12 / 0.6
    mid1, mid2 = t1 + ramp_time / 2 + delay, t2 + ramp_time / 2 + delay
    out = ramp(time, mid1 - duration / 2, duration, False) + ramp(time, mid2 - duration / 2, duration, True)
    if not out_settles:
        out = np.where(time > t2 - 100e-12, 0.5 * VDD, out)
    charge = load * VDD
    # the falling output discharges into VGND and the rising one draws from VPWR, each a square pulse
    vgnd = leak + np.where((time >= mid1 - duration / 2) & (time < mid1 + duration / 2), charge / duration, 0.0)
    vpwr = leak + np.where((time >= mid2 - duration / 2) & (time < mid2 + duration / 2), charge / duration, 0.0)
    return {"time": time, "v(in)": vin, "v(out_y)": out, "i(vpwr)": -vpwr, "i(vgnd)": vgnd,
            "i(vin)": np.zeros_like(time)}


def test_measure_edge_inverter():
    vectors = synthetic_transient()
    rise = measure.measure_edge(vectors, VDD, True, (20e-12, 1e-9), 50e-12, "Y", "fall")
    fall = measure.measure_edge(vectors, VDD, False, (1e-9, 2e-9), 50e-12, "Y", "rise")

    # check delay and slew of both edges
    assert rise.delay == pytest.approx(30e-12, abs=2e-15)
    assert fall.delay == pytest.approx(30e-12, abs=2e-15)
    assert rise.slew == pytest.approx(60e-12, abs=2e-15)

    # check that each supply carries the load charge on its own edge, less leakage
    assert rise.q_vgnd == pytest.approx(18e-15, rel=2e-3)
    assert abs(rise.q_vpwr) < 1e-18
    assert fall.q_vpwr == pytest.approx(18e-15, rel=2e-3)
    assert abs(fall.q_vgnd) < 1e-18

    # check the waveform's length and its time origin at the input 50% crossing
    assert rise.i_vgnd.shape == (measure.SAMPLES,)
    assert rise.span[0] == pytest.approx(-25e-12, abs=1e-15)
    widths = np.diff(measure.bin_edges(*rise.span))
    assert np.sum(rise.i_vgnd * widths) == pytest.approx(18e-15, rel=1e-3)


def test_bins_keep_a_spike_narrower_than_a_bin():
    time = np.linspace(0.0, 1e-9, 100001)
    current = np.where((time > 300e-12) & (time < 302e-12), 1e-3, 0.0) + np.where(time > 500e-12, 1e-6, 0.0)
    bins = measure.binned(time, current, np.linspace(0.0, 1e-9, 11))
    assert bins[3] == pytest.approx(2e-15 / 100e-12, rel=0.01)
    assert bins[7] == pytest.approx(1e-6, rel=1e-3) and bins[0] == 0.0
    assert np.sum(bins) * 100e-12 == pytest.approx(2e-15 + 0.5e-15, rel=0.01)


def test_bin_edges_split_at_the_ramp_end():
    # four even bins over the ramp, then four from its end, the first as wide as a ramp bin, each wider by
    # one ratio r, where 5 (1 + r + r^2 + r^3) = 80
    edges = measure.bin_edges(-10.0, 90.0, 8)
    assert list(edges[:5]) == pytest.approx([-10, -5, 0, 5, 10])
    widths = np.diff(edges[4:])
    ratio = widths[1] / widths[0]
    assert widths[0] == pytest.approx(5.0)
    assert widths == pytest.approx(5.0 * ratio ** np.arange(4))
    assert 5.0 * (1 + ratio + ratio ** 2 + ratio ** 3) == pytest.approx(80.0)
    assert edges[-1] == 90.0


def test_measure_edge_unsettled_output_fails():
    vectors = synthetic_transient(out_settles=False)
    with pytest.raises(RunError, match="not settled"):
        measure.measure_edge(vectors, VDD, True, (20e-12, 1e-9), 50e-12, "Y", "fall")


def test_measure_edge_settling_limit():
    vectors = synthetic_transient()
    stop = 1e-9
    index = np.searchsorted(vectors["time"], stop)

    # a miss just inside the limit passes, just past it fails
    for offset, passes in ((0.99 * measure.SETTLED * VDD, True), (1.01 * measure.SETTLED * VDD, False)):
        shifted = dict(vectors)
        shifted["v(out_y)"] = vectors["v(out_y)"].copy()
        shifted["v(out_y)"][index - 50:index + 50] = offset
        if passes:
            measure.measure_edge(shifted, VDD, True, (20e-12, stop), 50e-12, "Y", "fall")
        else:
            with pytest.raises(RunError):
                measure.measure_edge(shifted, VDD, True, (20e-12, stop), 50e-12, "Y", "fall")


def test_measure_edge_wrong_sense_fails():
    vectors = synthetic_transient()
    with pytest.raises(RunError):
        measure.measure_edge(vectors, VDD, True, (20e-12, 1e-9), 50e-12, "Y", "rise")
