"""Supply capacitance on synthetic steps and against a second simulation"""

import re

import numpy as np
import pytest

from ucell_droop import config, kit, supply_cap
from ucell_droop.errors import RunError

from synthetic import VDD, ramp, raw_bytes, write_transient
from test_hand_checks import CORNER, number, second_simulation

LEAKAGE = (1e-6, 1.5e-6)  # A before and after the step, far above any cell's so that a wrong subtraction shows


def supply_step(capacitances, leakage=LEAKAGE):
    """Vectors of a step deck whose states are pure capacitors in fF, each leaking more as the supply rises."""
    time = np.linspace(0.0, supply_cap.STOP, int(round(supply_cap.STOP / 0.1e-12)) + 1)
    share = ramp(time, supply_cap.T1, supply_cap.RAMP, True, 1.0)
    inside = (time >= supply_cap.T1) & (time < supply_cap.T1 + supply_cap.RAMP)
    vectors = {"time": time}
    for index, capacitance in enumerate(capacitances):
        current = leakage[0] + (leakage[1] - leakage[0]) * share
        current += np.where(inside, capacitance * 1e-15 * supply_cap.STEP / supply_cap.RAMP, 0.0)
        vectors[f"v(vpwr{index})"] = VDD + supply_cap.STEP * share
        vectors[f"i(vpwr{index})"] = -current
    return vectors


def test_capacitance_with_leakage_comes_back(tmp_path):
    cell = config.get_cell("clkinv_8")
    path = tmp_path / "step.raw"
    write_transient(path, supply_step([20.0, 35.0]))
    measured = supply_cap.measure(path, cell, VDD)
    print(f"20 and 35 fF with {LEAKAGE[0]:.3g} A leakage rising to {LEAKAGE[1]:.3g} A: {measured}")
    assert measured == pytest.approx([20.0, 35.0], rel=1e-3)


def test_twice_the_charge_gives_twice(tmp_path):
    cell = config.get_cell("clkinv_8")
    single, double = tmp_path / "single.raw", tmp_path / "double.raw"
    write_transient(single, supply_step([12.0, 12.0]))
    write_transient(double, supply_step([24.0, 24.0]))
    once = supply_cap.measure(single, cell, VDD)
    twice = supply_cap.measure(double, cell, VDD)
    print(f"step charge once {once}, twice {twice}")
    assert np.array(twice) / np.array(once) == pytest.approx([2.0, 2.0], rel=1e-3)


def test_bad_results_fail(tmp_path):
    cell = config.get_cell("clkinv_8")
    vectors = supply_step([20.0, 35.0])
    path = tmp_path / "step.raw"

    # check a missing file
    with pytest.raises(RunError, match="can't read"):
        supply_cap.measure(tmp_path / "missing.raw", cell, VDD)

    # check a file cut inside a row and one cut whole rows short
    names = list(vectors)
    data = raw_bytes(names, np.column_stack([vectors[name] for name in names]))
    path.write_bytes(data[:-5])
    with pytest.raises(RunError, match="truncated"):
        supply_cap.measure(path, cell, VDD)
    path.write_bytes(data[:-8 * len(names) * 1000])
    with pytest.raises(RunError):
        supply_cap.measure(path, cell, VDD)

    # check a garbled header
    path.write_bytes(b"Title: nothing here\nNo. Variables: x\nBinary:\n")
    with pytest.raises(RunError):
        supply_cap.measure(path, cell, VDD)

    # check a file without the second state's current
    write_transient(path, {name: value for name, value in vectors.items() if name != "i(vpwr1)"})
    with pytest.raises(RunError, match=r"i\(vpwr1\) of input state 1 \(A\)"):
        supply_cap.measure(path, cell, VDD)

    # check a file made at another supply
    write_transient(path, vectors)
    with pytest.raises(RunError, match="steps from"):
        supply_cap.measure(path, cell, 1.6)


def test_negative_capacitance_fails(tmp_path):
    cell = config.get_cell("clkinv_8")
    path = tmp_path / "step.raw"
    write_transient(path, supply_step([20.0, -5.0]))
    with pytest.raises(RunError, match="clkinv_8 A is -5"):
        supply_cap.measure(path, cell, VDD)


def test_deck_ties_high_inputs_to_their_own_supply():
    cell = config.get_cell("nand3_1")
    deck = supply_cap.render(cell, config.load_corners()[CORNER], "step.raw", header="* models")
    ports = kit.netlist_ports(kit.netlist_path(cell), cell)
    states = list(cell.states())
    assert deck.startswith("* ucell-droop supply capacitance: sky130_fd_sc_hd__nand3_1")

    # check one stepped VPWR source and one VGND source per state
    assert re.findall(r"(?m)^VPWR(\d+) vpwr\1 0 PWL", deck) == [str(index) for index in range(len(states))]
    assert re.findall(r"(?m)^VGND(\d+) vgnd\1 0 0$", deck) == [str(index) for index in range(len(states))]

    # check each instance's pins against its state
    instances = re.findall(rf"(?m)^X(\d+) (.*) {cell.full_name}$", deck)
    assert [int(index) for index, _ in instances] == list(range(len(states)))
    for (index, nodes), state in zip(instances, states):
        tied = dict(zip(ports, nodes.split()))
        print(f"state {index} {config.when_text(state)}: {nodes}")
        for pin, value in state.items():
            assert tied[pin] == (f"vpwr{index}" if value else f"vgnd{index}")
        assert tied["VPWR"] == tied["VPB"] == f"vpwr{index}"
        assert tied["VGND"] == tied["VNB"] == f"vgnd{index}"
        assert tied["Y"] == f"out{index}_Y"

    # check that every state's current is written
    written = re.search(r"(?m)^write step\.raw (.*)$", deck)[1].split()
    assert all(f"i(vpwr{index})" in written for index in range(len(states)))


def test_against_small_signal_capacitance(tmp_path):
    corner = config.load_corners()[CORNER]
    cell = config.get_cell("clkinv_8")
    stepped = supply_cap.measure(supply_cap.simulate(cell, corner, build=tmp_path), cell, corner.vdd)

    # run the AC deck with A tied to each rail in turn
    for index, state in enumerate(cell.states()):
        folder = tmp_path / f"ac{index}"
        folder.mkdir()
        output = second_simulation("supply_cap_ac.sp", folder, input="vpwr" if state["A"] else "vgnd")
        small_signal = number(output, "cap") * 1e15
        print(f"clkinv_8 {config.when_text(state)}: step {stepped[index]:.3f} fF, AC at 1 MHz {small_signal:.3f} fF")
        assert stepped[index] == pytest.approx(small_signal, rel=0.05)
