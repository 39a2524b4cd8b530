"""Fixed points that once missed a limit, simulated again against the model

Each case under tests/cases/points/ names its point and its limit. A case that still misses must stand
on signoff/pending under its key, and one that meets its limit must not.
"""

import re
import tomllib

import pytest

from ucell_droop import config, model, unseen
from ucell_droop.char import timed_run
from ucell_droop.grid import settle_floor

CASES = sorted((config.ROOT / "tests" / "cases" / "points").glob("*.toml"))
PENDING = config.ROOT / "signoff" / "pending"


def peak_errors(case, folder):
    """The model's peak draw and return errors of each supply, each over the edge's largest of its kind in
    ngspice, in per cent: {(supply, kind): (error, model, ngspice)}."""
    cell = config.get_cell(case["cell"])
    corner = config.load_corners()["tt_025C_1v80"]
    grid = config.grid_of(cell)
    run = timed_run(case["pattern"], case["output"], case["slew_ps"], case["load_ff"], case["vdd"], grid["load_ff"], corner,
                    settle_floor(grid))
    edges = unseen.run_all(cell, corner, [run], folder, None, None)[run]
    value = edges[case["edge"]]
    fitted = model.Model.load(cell.name, corner.name)
    event = fitted.predict(run.pattern, run.timed, case["edge"], run.slew_ps, run.load_ff, run.vdd)
    found = unseen.edge_peaks(event, value, f"{case['cell']} {case['pattern']}")
    predicted = {supply: model_peaks for supply, (model_peaks, _) in found.items()}
    direct = {supply: direct_peaks for supply, (_, direct_peaks) in found.items()}
    errors = {}
    for position, kind in enumerate(("draw", "return")):
        largest = max(figures[position] for figures in direct.values())
        for supply in direct:
            error = abs(predicted[supply][position] - direct[supply][position])
            errors[supply, kind] = (unseen.share(error, largest), predicted[supply][position], direct[supply][position])
    return errors


def test_every_case_names_its_point():
    assert CASES
    for path in CASES:
        case = tomllib.loads(path.read_text())
        assert {"cell", "pattern", "output", "edge", "slew_ps", "load_ff", "vdd", "limit_pct", "pending"} <= set(case), path


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case_meets_its_limit_or_stands_on_the_pending_list(path, tmp_path):
    case = tomllib.loads(path.read_text())
    errors = peak_errors(case, tmp_path)
    worst = max(error for error, _, _ in errors.values())
    for (supply, kind), (error, predicted, direct) in errors.items():
        print(f"{path.stem} {supply.upper()} peak {kind}: model {predicted:.1f} uA, ngspice {direct:.1f} uA, "
              f"{error:.2f}% of the edge's largest {kind}")
    listed = re.search(rf"(?m)^{re.escape(case['pending'])}\s", PENDING.read_text()) is not None
    if worst > case["limit_pct"]:
        print(f"{path.stem} misses {case['limit_pct']:g}% ({worst:.2f}%), a listed miss")
        assert listed, f"{path.stem} misses its limit and is not on signoff/pending as {case['pending']}"
    else:
        assert not listed, f"{path.stem} meets its limit, so {case['pending']} must leave signoff/pending"
