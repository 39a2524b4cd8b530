"""Child processes under interruption"""

import os
import signal

import pytest

from ucell_droop import jobs


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


@pytest.fixture
def ctrl_c():
    """Ctrl-C raising KeyboardInterrupt in this process, also where the runner started it with SIGINT
    ignored, as a shell does with a command sent to the background; the runner's own handler comes back
    after the test."""
    before = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, before)


def test_interrupt_right_after_a_start_leaves_no_child(tmp_path, ctrl_c):
    started = []

    # the Ctrl-C lands between the child's start and its recording, where a child was once left behind
    def launch(job, slot):
        process = jobs.start(["sleep", "30"], tmp_path, tmp_path / f"{job}.log")
        started.append(process)
        os.kill(os.getpid(), signal.SIGINT)
        return process

    with pytest.raises(KeyboardInterrupt):
        jobs.run_all(["first", "second"], 2, launch, lambda job, slot, code: None)
    assert len(started) == 1
    assert started[0].poll() is not None and not alive(started[0].pid)


def interrupt(signum, frame):
    raise KeyboardInterrupt


def test_interrupt_during_a_wait_kills_the_child(tmp_path):
    started = []

    def launch(job, slot):
        started.append(jobs.start(["sleep", "30"], tmp_path, tmp_path / f"{job}.log"))
        return started[-1]

    def collect(job, slot, code):
        raise AssertionError("no job may finish")

    # a Ctrl-C 0.3 s into the wait
    previous = signal.signal(signal.SIGALRM, interrupt)
    signal.setitimer(signal.ITIMER_REAL, 0.3)
    try:
        with pytest.raises(KeyboardInterrupt):
            jobs.run_all(["only"], 1, launch, collect)
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)
    assert started and not alive(started[0].pid)


def test_children_start_with_signals_released(tmp_path):
    code = jobs.run(["sh", "-c", "grep SigBlk /proc/self/status"], tmp_path, tmp_path / "mask.log")
    assert code == 0
    assert (tmp_path / "mask.log").read_text().split()[-1] == "0000000000000000"


def test_a_missing_tool_is_bad_set_up(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(jobs.UsageError, match="nosuchtool is not on PATH"):
        jobs.require("nosuchtool")
