"""Ctrl-C on a real characterisation, once and twice"""

import os
import signal
import sys
import time

import pytest

from ucell_droop import cli, ngspice

from project import copy_project, interrupt, processes_in, start_cli

MESSAGE = "ucell-droop: interrupted by SIGINT; only complete results were kept"


def test_one_ctrl_c_ends_models(tmp_path, netlists):
    folder = copy_project(tmp_path / "project", netlists)
    process = start_cli(folder, "models", "-j", "2")
    try:
        # wait until ngspice runs
        for _ in range(400):
            line = process.stderr.readline()
            assert line, "models ended before it simulated"
            if "transients" in line and processes_in(folder):
                break
        else:
            raise AssertionError("no ngspice process was seen")
        print(f"ngspice processes before the signal: {processes_in(folder)}")

        # one SIGINT, then a generous wait
        process.send_signal(signal.SIGINT)
        sent = time.monotonic()
        output, errors = process.communicate(timeout=60)
        print(f"models ended {time.monotonic() - sent:.2f} s after the signal")
    finally:
        if process.poll() is None:
            process.kill()
    print(errors)
    assert process.returncode == 130

    # one line, after whatever progress had been printed
    said = [line for line in errors.splitlines() if line and "run," not in line]
    assert said == [MESSAGE]
    assert processes_in(folder) == []

    # only complete results are in the store, and nothing downstream looks current
    stored = list((folder / "build" / "raw").rglob("*"))
    assert not [path for path in stored if path.name.startswith(".") or path.suffix == ".partial"]
    for path in stored:
        if path.is_file():
            ngspice.read_raw(path)
    assert not list((folder / "build").glob("char/*/*")) and not (folder / "build" / "lib").exists()


class SignalOnWrite:
    """A stderr that sends the process a second SIGINT while the first one's line is written."""

    def __init__(self):
        self.text, self.sent = "", False

    def write(self, text):
        if not self.sent:
            self.sent = True
            os.kill(os.getpid(), signal.SIGINT)
        self.text += text
        return len(text)

    def flush(self):
        pass


@pytest.fixture
def handlers():
    """The test process's own signal handlers, back after a test that ends in a signal."""
    before = {signum: signal.getsignal(signum) for signum in (signal.SIGINT, signal.SIGTERM)}
    yield
    for signum, handler in before.items():
        signal.signal(signum, handler)


def test_second_ctrl_c_while_the_first_is_handled_changes_nothing(monkeypatch, handlers):
    stream = SignalOnWrite()
    monkeypatch.setattr(sys, "stderr", stream)

    def work():
        os.kill(os.getpid(), signal.SIGINT)
        time.sleep(5)

    assert cli.exit_code("ucell-droop", work) == 130
    assert stream.sent and stream.text.strip() == MESSAGE


def test_second_ctrl_c_during_clean_up_changes_nothing(handlers):
    def work():
        try:
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(5)
        finally:
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(0.05)

    assert cli.exit_code("ucell-droop", work) == 128 + signal.SIGTERM


@pytest.mark.parametrize("gap_ms", [0, 5, 10, 50])
def test_two_ctrl_c_close_together_end_a_run_with_one_line(tmp_path, netlists, gap_ms):
    folder = copy_project(tmp_path / "project", netlists)
    code, errors = interrupt(folder, "simulate", "clkinv_8", "-j", "2", gaps_ms=[gap_ms])
    assert code == 130
    assert [line for line in errors.splitlines() if line and "run," not in line] == [MESSAGE]
    assert processes_in(folder) == []
