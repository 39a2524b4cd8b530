"""Child processes"""

import os
import shutil
import signal
import subprocess
import time

from .errors import UsageError

POLL_SECONDS = 0.02


def require(tool):
    """The path of a tool that the run needs; a missing tool is bad set-up."""
    path = shutil.which(tool)
    if not path:
        raise UsageError(f"{tool} is not on PATH")
    return path


def start(command, folder, log, env=None):
    """Start a command in its folder, its output going to a log.

    Each child gets a session of its own, so a Ctrl-C on the terminal reaches only this process,
    which then stops every child itself and prints one line instead of each child's complaint.
    """
    with open(log, "w") as handle:
        return subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT, start_new_session=True)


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


def wait(process):
    """A child's exit code; it is killed if anything interrupts the wait."""
    try:
        return process.wait()
    except BaseException:
        stop([process])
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
