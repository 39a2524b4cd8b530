"""Test set-up"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from project import copy_project, run_cli  # noqa: E402


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Both cells extracted once, in a copy of the project, for the command-line tests."""
    folder = copy_project(tmp_path_factory.mktemp("extracted"))
    done = run_cli(folder, "extract")
    assert done.returncode == 0, done.stderr
    return folder / "build" / "extracted"
