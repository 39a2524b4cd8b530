"""A cell without a ring: a buffer, which the mapping needs and no ring of its own can hold"""

import pytest

from ucell_droop import config
from ucell_droop.errors import UsageError

from project import copy_project, run_cli


def test_buffer_has_no_ring_and_an_inverter_has_one():
    _, cells = config.load_cells()
    assert cells["clkbuf_1"].ring == {} and [pattern.key for pattern in cells["clkbuf_1"].patterns] == ["A"]
    assert cells["nand2_1"].ring["input"] == "A" and cells["nand2_1"].ring["sides"] == {"B": 1}
    with pytest.raises(UsageError, match="clkbuf_1 has no ring in cells.toml"):
        cells["clkbuf_1"].require_ring()
    cells["nand2_1"].require_ring()


@pytest.mark.parametrize("arguments", [["rings", "clkbuf_1"], ["ring-spice", "clkbuf_1"], ["playback", "clkbuf_1"],
                                       ["stage-study", "clkbuf_1"], ["rings", "nand3_1", "clkbuf_1"]])
def test_ring_commands_refuse_a_cell_without_a_ring(tmp_path, arguments):
    folder = copy_project(tmp_path / "project")
    done = run_cli(folder, *arguments)
    print(done.stderr)
    assert done.returncode == 2 and "Traceback" not in done.stderr
    assert "clkbuf_1 has no ring in cells.toml" in done.stderr
    assert not (folder / "build" / "ring").exists() and not (folder / "build" / "rings").exists()


def test_a_ring_can_still_not_be_half_given(tmp_path):
    path = tmp_path / "cells.toml"
    text = (config.ROOT / "cells.toml").read_text()
    path.write_text(text.replace('ring = { input = "A", output = "Y", sides = { B = 1 }, stages = 11 }',
                                 'ring = { input = "A", output = "Y", sides = { B = 1 } }'))
    with pytest.raises(UsageError, match="nand2_1 ring has no 'stages'"):
        config.load_cells(path)
