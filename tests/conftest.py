"""Test set-up"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from project import SMALL_GRIDS, characterise_two, copy_project, run_cli  # noqa: E402


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Both cells extracted once, in a copy of the project, for the command-line tests."""
    folder = copy_project(tmp_path_factory.mktemp("extracted"))
    done = run_cli(folder, "extract")
    assert done.returncode == 0, done.stderr
    return folder / "build" / "extracted"


@pytest.fixture(scope="session")
def small_original(tmp_path_factory, netlists):
    """A copy with a two-by-two grid for nand3_1 and clkinv_8, characterised whole once."""
    folder = copy_project(tmp_path_factory.mktemp("small") / "project", netlists)
    (folder / "grids.toml").write_text(SMALL_GRIDS)
    characterise_two(folder)
    for command in ("simulate", "measure", "liberty"):
        done = run_cli(folder, command)
        assert done.returncode == 0, done.stderr
    return folder


@pytest.fixture
def small(tmp_path, small_original):
    """A copy of that characterised project of the test's own."""
    return Path(shutil.copytree(small_original, tmp_path / "project", symlinks=True))
