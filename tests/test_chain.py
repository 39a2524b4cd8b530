"""The chain of ring stages and the one-stage study, on waveforms whose answers are known"""

import numpy as np
import pytest

from ucell_droop import chain, measure, stage_study
from ucell_droop.errors import RunError

VDD = 1.8


def chain_vectors(delays, slew_ps=30.0, times=chain.Window()):
    """Node voltages of a chain whose stage k switches delays[k-1] ps after the one before, every edge a
    linear ramp with the given 20-80% slew; the first input rises at t1 and falls at t2."""
    time = np.arange(0.0, times.stop_ps, 0.25) * 1e-12
    ramp = slew_ps / 0.6 * 1e-12
    vectors = {"time": time}
    for stage in range(chain.COUNT + 1):
        shift = sum(delays[:stage]) * 1e-12
        rising_first = stage % 2 == 0
        wave = np.zeros_like(time)
        for start, rising in ((times.t1_ps * 1e-12, rising_first), (times.t2_ps * 1e-12, not rising_first)):
            middle = start + ramp / 2.0 + shift
            step = np.clip((time - middle) / ramp + 0.5, 0.0, 1.0)
            wave = wave + (step if rising else -step)
        vectors[f"v(c{stage})"] = VDD * (wave if rising_first else 1.0 + wave)

    # the measured stage draws VPWR_UA from VPWR while its output rises and returns VGND_UA into VGND
    # while it falls, on top of a leakage of LEAK_UA on each
    output = vectors[f"v(c{chain.MEASURED})"]
    slope = np.gradient(output, time)
    vectors["i(vpwrm)"] = -(LEAK_UA + VPWR_UA * (slope > 1e9)) * 1e-6
    vectors["i(vgndm)"] = (LEAK_UA + VGND_UA * (slope < -1e9)) * 1e-6
    return vectors


LEAK_UA, VPWR_UA, VGND_UA = 1.0, 200.0, 300.0


def test_settled_chain_gives_the_measured_stage(monkeypatch):
    delays = [40.0] * chain.COUNT
    monkeypatch.setattr(chain, "check_result", lambda path, times=None: chain_vectors(delays))
    found = chain.measure_chain("chain.raw", None, VDD)
    assert found["rise"]["chain_delay_ps"] == pytest.approx(40.0, abs=0.01)
    assert found["fall"]["chain_delay_ps"] == pytest.approx(40.0, abs=0.01)
    assert found["rise"]["chain_in_slew_ps"] == pytest.approx(30.0, abs=0.01)


def test_measured_stage_currents_less_leakage(monkeypatch):
    # every edge is a 50 ps ramp: each supply's charge is its current over the output's ramp, and each
    # span starts a whole input ramp before the input's crossing
    delays = [40.0] * chain.COUNT
    monkeypatch.setattr(chain, "check_result", lambda path, times=None: chain_vectors(delays))
    found = chain.measure_chain("chain.raw", None, VDD)
    ramp = 30.0 / 0.6
    # a rising input makes the output fall, which returns charge into VGND, and a falling one VPWR
    for edge, vpwr, vgnd in (("fall", VPWR_UA * ramp, 0.0), ("rise", 0.0, VGND_UA * ramp)):
        span = found[edge][chain.SPAN]
        edges = measure.bin_edges(*span)
        assert span[0] == pytest.approx(-ramp, rel=1e-3)
        assert span[1] > 40.0 + ramp / 2
        for name, expected in (("chain_i_vpwr_ua", vpwr), ("chain_i_vgnd_ua", vgnd)):
            measured = float(np.sum(found[edge][name] * np.diff(edges)))
            print(f"{edge} input {name}: {measured:.1f} uA ps against {expected:.1f}")
            assert measured == pytest.approx(expected, rel=0.02, abs=5.0)


@pytest.mark.parametrize("later", [True, False])
def test_chain_that_has_not_settled_fails(monkeypatch, later):
    class Cell:
        name = "clkinv_8"

    # the checked and the measured stage differ by just over 1%, either one the larger
    delays = [40.0] * chain.COUNT
    delays[(chain.MEASURED if later else chain.CHECKED) - 1] = 40.0 * 1.0105
    monkeypatch.setattr(chain, "check_result", lambda path, times=None: chain_vectors(delays))
    with pytest.raises(RunError, match="has not settled: chain_delay_ps"):
        chain.measure_chain("chain.raw", Cell(), VDD)

    # and just under 1% passes
    delays[(chain.MEASURED if later else chain.CHECKED) - 1] = 40.0 * 1.0095
    chain.measure_chain("chain.raw", Cell(), VDD)


def test_study_shares_of_the_period():
    rows = {"rise": {"ring": 40.0, "slew_ps": 30.0, "load_ff": 2.0, "table": 38.0, "ramp_pin": 38.0},
            "fall": {"ring": 60.0, "slew_ps": 30.0, "load_ff": 2.0, "table": 63.0, "ramp_pin": 66.0}}
    found = stage_study.shares(rows)
    assert found == pytest.approx({"table": 1.0, "ramp_pin": 4.0})


def test_study_ramp_crosses_where_the_ring_waveform_does():
    times = np.linspace(0.0, 200.0, 401)
    values = VDD / (1.0 + np.exp(-(times - 80.0) / 12.0))
    event = {"input_edge": "rise", "input_slew_ps": 30.0}
    for way in ("ring", "ramp"):
        text, moment = stage_study.source(way, (times, values), event, VDD)
        points = np.array([[float(part.rstrip("p")) for part in pair] for pair in zip(text.split()[::2], text.split()[1::2])])
        crossing = np.interp(0.5 * VDD, points[:, 1], points[:, 0])
        assert moment == pytest.approx(stage_study.START_PS + 80.0, abs=0.05)
        assert crossing == pytest.approx(moment, abs=0.05)


def test_chain_without_the_measured_stage_currents_fails(monkeypatch):
    vectors = chain_vectors([40.0] * chain.COUNT)
    del vectors["i(vgndm)"]
    monkeypatch.setattr(chain.ngspice, "read_raw", lambda path: (vectors, ""))
    monkeypatch.setattr(chain.ngspice, "check_end", lambda vectors, stop, name: None)
    with pytest.raises(RunError, match=r"chain.raw has no i\(vgndm\)"):
        chain.check_result("chain.raw")


def test_window_grows_with_a_slow_stage():
    # a stage fast enough for the default keeps it; a slower one gets COUNT of 1.5 of its delay and the ramp
    assert chain.window(100.0) == chain.Window()
    slow = chain.window(560.0)
    assert slow.t2_ps - slow.t1_ps == pytest.approx(chain.RAMP_PS + chain.COUNT * chain.STAGE_MARGIN * 560.0)
    assert slow.stop_ps - slow.t2_ps == pytest.approx(slow.t2_ps - slow.t1_ps)
    just = (chain.T2_PS - chain.T1_PS - chain.RAMP_PS) / (chain.COUNT * chain.STAGE_MARGIN)
    assert chain.window(just) == chain.Window() and chain.window(just + 0.1) != chain.Window()


def test_slow_chain_measured_on_its_own_window(monkeypatch):
    # stages of 560 ps, whose first edge needs 3.4 ns to reach stage 7, measured on the chain's own times
    delays = [560.0] * chain.COUNT
    slow = chain.window(560.0)
    monkeypatch.setattr(chain, "check_result", lambda path, times=None: chain_vectors(delays, times=slow))
    found = chain.measure_chain("chain.raw", None, VDD, slow)
    assert found["rise"]["chain_delay_ps"] == pytest.approx(560.0, abs=0.01)
    assert found["fall"]["chain_delay_ps"] == pytest.approx(560.0, abs=0.01)
    assert slow.t2_ps > chain.T1_PS + chain.MEASURED * 560.0
