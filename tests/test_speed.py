"""The speed benchmark: its table, its refusal without netlists and one small run"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ucell_droop import speed

from project import SMALL_GRIDS, copy_project


def run_speed(folder, *arguments):
    """Run the copy's own benchmark from the copy's root."""
    print(f"running python -m ucell_droop.speed {' '.join(arguments)} in {folder}", flush=True)
    done = subprocess.run([sys.executable, "-m", "ucell_droop.speed", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    print(done.stdout)
    print(done.stderr)
    return done


def test_table_gives_both_rates_and_their_ratio():
    tool = speed.Measured("ucell-droop", 1040, 80.0, 204800)
    plain = speed.Measured("plain ngspice", 1040, 52.0, 153600)
    text = speed.table(tool, plain)
    print(text)

    # 1040 in 80 s is 13 a second, 1040 in 52 s is 20 a second, and 13 / 20 = 0.65
    assert re.search(r"^ucell-droop +1040 +80\.0 +13\.00 +200\.0$", text, re.M)
    assert re.search(r"^plain ngspice +1040 +52\.0 +20\.00 +150\.0$", text, re.M)
    assert text.splitlines()[-1] == "rate of ucell-droop / rate of plain ngspice: 0.650"


def test_missing_netlist_is_refused(tmp_path):
    folder = copy_project(tmp_path / "project")
    done = run_speed(folder, "clkinv_8", "-j", "1")
    assert done.returncode == 2
    assert "sky130_fd_sc_hd__clkinv_8.spice is missing: run 'make models' first" in done.stderr
    assert "run 1" not in done.stdout


def test_small_sweep_gives_both_rates(tmp_path, netlists):
    folder = copy_project(tmp_path / "project", netlists)
    (folder / "grids.toml").write_text(SMALL_GRIDS)
    done = run_speed(folder, "clkinv_8", "-j", "2")
    assert done.returncode == 0, done.stderr

    # two slews and two loads at five supplies, both ways
    number = r"\d+\.\d+"
    assert re.search(rf"^ucell-droop +20 +{number} +{number} +{number}$", done.stdout, re.M)
    assert re.search(rf"^plain ngspice +20 +{number} +{number} +{number}$", done.stdout, re.M)
    assert re.search(rf"^rate of ucell-droop / rate of plain ngspice: {number}$", done.stdout, re.M)

    # the temporary copy is gone and the project's own store is untouched
    copied = re.search(r"^copied the project to (\S+)$", done.stdout, re.M)
    assert copied and not Path(copied[1]).exists()
    assert not (folder / "build" / "raw").exists()


def test_spice_estimate_grows_with_the_two_longest_measured_rings():
    # 2 s at 10 stages and 200 s at 100 grow as the square, so 1000 stages take 20,000 s; a shorter
    # ring measured first or last changes nothing
    for measured in ({5: 1.0, 10: 2.0, 100: 200.0}, {100: 200.0, 10: 2.0, 5: 1.0}):
        estimate, power = speed.spice_estimate(measured, 1000)
        print(f"{measured}: power {power:.4f}, {estimate:.1f} s at 1000 stages")
        assert power == pytest.approx(2.0) and estimate == pytest.approx(20_000.0)


def test_loop_child_of_a_ring_that_leaves_the_sweep_reports_its_error(monkeypatch, capsys):
    # a loop stood in for by one that fails as a far ring at 1.55 V does
    def failing_loop(*arguments, **keywords):
        raise speed.RunError("stage 4 (rise input at 120.0 ps): the effective supply 1.4990 V is outside the swept "
                             "1.5 to 1.9 V")

    stand_in = SimpleNamespace(model=None, load=None, neighbours=None, row=lambda *arguments: None)
    monkeypatch.setattr("ucell_droop.droop.loop", failing_loop)
    monkeypatch.setattr("ucell_droop.rings.Timing.load_for", lambda *arguments: stand_in)
    assert speed.loop_child("clkinv_8", "tt_025C_1v80", "far", 11, "loop") == 0
    found = json.loads(capsys.readouterr().out.splitlines()[-1])
    print(found)
    assert found["error"].endswith("1.4990 V is outside the swept 1.5 to 1.9 V") and found["seconds"] >= 0.0


def test_bench_table_of_a_measured_and_an_estimated_ring(monkeypatch):
    # 11 stages measured at 20 s and 101 at 2000 s; the loop 2 s and 10 s, and 1001 stages in the loop alone
    figures = {("spice", 11): {"period_ps": 848.0, "seconds": 20.0, "peak_kb": 51200},
               ("spice", 101): {"period_ps": 7800.0, "seconds": 2000.0, "peak_kb": 204800},
               ("loop", 11): {"period_ps": 850.0, "passes": 5, "seconds": 2.0, "steps": 20000, "peak_kb": 102400,
                              "parts": {"timing": 0.1, "waveforms": 1.5, "placing": 0.2, "solving": 0.2}},
               ("loop", 101): {"period_ps": 7810.0, "passes": 6, "seconds": 10.0, "steps": 250000, "peak_kb": 153600,
                               "parts": {"timing": 0.5, "waveforms": 7.0, "placing": 1.0, "solving": 1.5}},
               ("loop", 1001): {"period_ps": 77000.0, "passes": 7, "seconds": 100.0, "steps": 3000000,
                                "peak_kb": 1048576,
                                "parts": {"timing": 5.0, "waveforms": 70.0, "placing": 10.0, "solving": 15.0}}}
    cases = []

    def measure_child(cell, corner, case, stages, what):
        cases.append((what, stages, case))
        return figures[(what, stages)]

    monkeypatch.setattr(speed, "measure_child", measure_child)
    text = speed.loop_speed(speed.config.get_cell("clkinv_8"), None, [11, 101], "strapped", [1001], "pitched", log=print)
    print(text)
    assert cases == [("spice", 11, "strapped"), ("loop", 11, "strapped"), ("spice", 101, "strapped"),
                     ("loop", 101, "strapped"), ("loop", 1001, "pitched")]

    # 2000 s over 20 s in 101 / 11 stages is the power 2.0839; 1001 stages take 2000 * (1001 / 101)^2.0839
    power = math.log(100.0) / math.log(101 / 11)
    estimate = 2000.0 * (1001 / 101) ** power
    assert re.search(r"^ +101 +2000\.0 +200 +10\.0 +150 +0\.0050 +6 ", text, re.M)
    assert re.search(rf"^ +1001 +~ *{estimate:.0f} +- +100\.0 +1024 +{100.0 / estimate:.4f} +7 ", text, re.M)
    assert f"to the power {power:.2f}" in text
