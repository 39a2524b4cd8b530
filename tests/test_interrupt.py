"""One Ctrl-C on a real characterisation"""

import signal
import time

from ucell_droop import ngspice

from project import copy_project, processes_in, start_cli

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
