"""The speed benchmark: its table, its refusal without netlists and one small run"""

import re
import subprocess
import sys
from pathlib import Path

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
