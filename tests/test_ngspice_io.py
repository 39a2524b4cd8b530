"""Raw files and logs"""

import numpy as np
import pytest

from ucell_droop import ngspice
from ucell_droop.errors import RunError

from synthetic import raw_bytes


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(in)", "i(vpwr)"], [(0, 0, 1e-6), (1e-12, 0.9, 2e-6), (2e-12, 1.8, 3e-6)]))
    vectors, header = ngspice.read_raw(path)
    assert list(vectors) == ["time", "v(in)", "i(vpwr)"]
    assert np.allclose(vectors["v(in)"], [0, 0.9, 1.8])
    assert "Transient" in header


def test_read_raw_truncated_fails(tmp_path):
    path = tmp_path / "a.raw"
    data = raw_bytes(["time", "v(in)"], [(0, 0), (1e-12, 0.9), (2e-12, 1.8)])
    path.write_bytes(data[:-5])
    with pytest.raises(RunError, match="truncated"):
        ngspice.read_raw(path)

    # check a file cut whole rows short of its header
    path.write_bytes(raw_bytes(["time", "v(in)"], [(0, 0), (1e-12, 0.9)], points=40))
    with pytest.raises(RunError, match="header says"):
        ngspice.read_raw(path)


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: nothing here\nNo. Variables: x\n")
    with pytest.raises(RunError):
        ngspice.read_raw(path)
    path.write_bytes(raw_bytes(["time", "v(in)"], [(0, 0), (1e-12, float("nan"))]))
    with pytest.raises(RunError, match="finite"):
        ngspice.read_raw(path)
    with pytest.raises(RunError):
        ngspice.read_raw(tmp_path / "missing.raw")


def test_log_errors():
    log = "Circuit: x\nError: unknown subckt: x1 a b sky130\nsimulation(s) aborted\nNote: fine\n"
    assert len(ngspice.errors(log)) == 2
    assert ngspice.errors("No. of Data Rows : 423\nbinary raw file \"p1.raw\"\n") == []
    assert ngspice.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
