"""Kit access, cache key and bad input"""

import pytest

from ucell_droop import cli, config, kit, simulate
from ucell_droop.errors import RunError, UsageError


def fake_kit(root):
    """A kit whose tt section loads a file that includes another."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/top.spice\n.endl tt\n")
    (combined / "continuous" / "top.spice").write_text("* top\n.include 'nested.spice'\n")
    (combined / "continuous" / "nested.spice").write_text(".param a=1\n")
    return combined


def test_nokit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsageError, match="nokit"):
        kit.kit_root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UsageError, match="PDK_ROOT"):
        kit.kit_root("sky130A")


def test_missing_section_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsageError, match="ss"):
        kit.model_files("ss", "sky130A")


def test_nested_model_change_changes_the_digest(monkeypatch, tmp_path):
    combined = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    before = kit.models_digest("tt", "sky130A")
    assert kit.models_digest("tt", "sky130A") == before

    # change only the nested file
    (combined / "continuous" / "nested.spice").write_text(".param a=2\n")
    assert kit.models_digest("tt", "sky130A") != before


def test_store_key_follows_models_not_paths(monkeypatch, tmp_path):
    cell = config.get_cell("clkinv_8")
    corner = config.load_corners()["tt_025C_1v80"]
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell.full_name} A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(kit, "netlist_path", lambda cell: netlist)
    monkeypatch.setattr(kit, "models_digest", lambda process, kit: "models-1")
    run = simulate.Run("A", "Y", 50.0, 5.0, 30.0, 1.8)
    first = simulate.Store(cell, corner, tmp_path).arc_key(run)

    # check that a new model file forces a new run
    monkeypatch.setattr(kit, "models_digest", lambda process, kit: "models-2")
    assert simulate.Store(cell, corner, tmp_path).arc_key(run) != first

    # check that an edited netlist does too, but a moved one does not
    monkeypatch.setattr(kit, "models_digest", lambda process, kit: "models-1")
    moved = tmp_path / "elsewhere" / "cell.spice"
    moved.parent.mkdir()
    moved.write_text(netlist.read_text())
    monkeypatch.setattr(kit, "netlist_path", lambda cell: moved)
    assert simulate.Store(cell, corner, tmp_path).arc_key(run) == first
    moved.write_text(netlist.read_text() + "* changed\n")
    assert simulate.Store(cell, corner, tmp_path).arc_key(run) != first

    # check that another point has another key
    assert simulate.Store(cell, corner, tmp_path).arc_key(simulate.Run("A", "Y", 51.0, 5.0, 30.0, 1.8)) != first


def test_missing_netlist_fails(monkeypatch, tmp_path):
    cell = config.get_cell("clkinv_8")
    monkeypatch.setattr(kit, "netlist_path", lambda cell: tmp_path / "none.spice")
    with pytest.raises(RunError, match="missing"):
        simulate.Store(cell, config.load_corners()["tt_025C_1v80"], tmp_path)
    with pytest.raises(UsageError, match="missing"):
        kit.netlist_ports(tmp_path / "none.spice", cell)


def test_netlist_without_a_pin_fails(tmp_path):
    cell = config.get_cell("clkinv_8")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell.full_name} A VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(UsageError, match="pin Y"):
        kit.netlist_ports(netlist, cell)


def test_cli_exit_codes(monkeypatch, tmp_path, capsys):
    assert cli.main(["simulate", "nand9_1"]) == 2
    assert "nand9_1" in capsys.readouterr().err
    assert cli.main(["simulate", "--corner", "ss_100C_1v60", "nand3_1"]) == 2
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["extract", "nand3_1"]) == 2
    assert "sky130A is not installed" in capsys.readouterr().err


def test_area_from_lef():
    assert kit.cell_area(config.get_cell("clkinv_8")) == pytest.approx(16.2656)
