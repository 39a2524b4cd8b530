"""Child processes"""

import os
import shutil
import signal
import subprocess
import time
from contextlib import contextmanager

from .errors import UsageError

POLL_SECONDS = 0.02
HELD = {signal.SIGINT, signal.SIGTERM}


def require(tool):
    """The path of a tool that the run needs; a missing tool is bad set-up."""
    path = shutil.which(tool)
    if not path:
        raise UsageError(f"{tool} is not on PATH")
    return path


@contextmanager
def held():
    """Hold Ctrl-C and SIGTERM until a child that was started is also recorded, so none is left behind."""
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, HELD)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def _release():
    signal.pthread_sigmask(signal.SIG_UNBLOCK, HELD)


def start(command, folder, log, env=None):
    """Start a command in its folder, its output going to a log; call it inside held().

    Each child gets a session of its own, so a Ctrl-C on the terminal reaches only this process,
    which then stops every child itself and prints one line instead of each child's complaint.
    """
    with open(log, "w") as handle:
        return subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT, start_new_session=True, preexec_fn=_release)


def stop(processes):
    """Kill every child that still runs, with whatever it started, and reap them."""
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        for process in processes:
            if process.poll() is None:
                try:
                    os.killpg(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
        for process in processes:
            process.wait()
    finally:
        signal.signal(signal.SIGINT, previous)


def run(command, folder, log, env=None):
    """Run a command to its end and return its exit code; it is killed if anything interrupts it."""
    running = []
    try:
        with held():
            running.append(start(command, folder, log, env))
        return running[0].wait()
    except BaseException:
        stop(running)
        raise


def run_all(jobs, slots, launch, collect):
    """Run jobs with at most `slots` children at once.

    launch(job, slot) starts a job's process, and collect(job, slot, exit code) reads what it left.
    Any exception, a Ctrl-C among them, kills the children still running before it goes on.
    """
    pending, free, running = list(jobs), list(range(slots)), {}
    try:
        while pending or running:
            while pending and free:
                slot, job = free.pop(0), pending.pop(0)
                with held():
                    running[launch(job, slot)] = (job, slot)
            finished = [process for process in running if process.poll() is not None]
            if not finished:
                time.sleep(POLL_SECONDS)
                continue
            for process in finished:
                job, slot = running.pop(process)
                free.append(slot)
                collect(job, slot, process.returncode)
    except BaseException:
        stop(list(running))
        raise
