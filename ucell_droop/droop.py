"""Feedback of the cells' own supply drop into their delays"""

import time
from dataclasses import dataclass, field

import numpy as np

from . import rail, ring
from .errors import RunError

MOST_PASSES = 30
EVENT_PS = 0.1
PERIOD_SHARE = 1e-4
STEP_PS = 1.0
FIRST_SLEW_PS = 50.0


@dataclass
class Transition:
    """One input transition of one instance and what the model gives for it; times in ps."""

    stage: int  # instance, from 1
    pattern: str
    output: str  # the timed output, or '' for a transition that switches none
    edge: str  # the related pin's edge
    t_in_ps: float
    slew_ps: float
    load_ff: float = None  # None for a quiet transition
    vdd: float = 0.0
    event: object = field(default=None, repr=False)

    @property
    def t_out_ps(self):
        return self.t_in_ps + self.event.delay_ps if self.output else self.t_in_ps


def predict(model, transitions):
    """Time every transition with the model at its own supply: one prediction, and one waveform, each."""
    for transition in transitions:
        transition.event = model.predict(transition.pattern, transition.output, transition.edge, transition.slew_ps,
                                         transition.load_ff, transition.vdd)
    return transitions


def place(row, transitions, steps, step_ps=STEP_PS):
    """Each tap's VPWR and VGND current: exactly one waveform of each supply for each input transition."""
    vpwr, vgnd = np.zeros((row.nodes, steps)), np.zeros((row.nodes, steps))
    for transition in transitions:
        node = row.taps[transition.stage - 1]
        event = transition.event
        start = transition.t_in_ps
        vpwr[node] += rail.place(steps, step_ps * 1e-12, (start + event.vpwr_edges_ps) * 1e-12, event.i_vpwr_ua * 1e-6)
        vgnd[node] += rail.place(steps, step_ps * 1e-12, (start + event.vgnd_edges_ps) * 1e-12, event.i_vgnd_ua * 1e-6)
    return vpwr, vgnd


def effective_supplies(row, windows, vpwr, vgnd, step_ps=STEP_PS):
    """Each window's supply: the mean of VPWR minus VGND at the tap of stage, from t_in to t_out (ps).

    windows are (stage, t_in_ps, t_out_ps), an event's input and output 50% crossings.
    """
    supplies = []
    for stage, t_in, t_out in windows:
        node = row.taps[stage - 1]
        first = int(t_in / step_ps)
        last = max(int(np.ceil(t_out / step_ps)), first + 1)
        supplies.append(float(np.mean(vpwr[node, first:last] - vgnd[node, first:last])))
    return supplies


def propagate(model, cell, load, supplies, first_slew_ps=FIRST_SLEW_PS, stages=ring.STAGES, neighbours=None):
    """The ring's transitions from stage 1's rising input at 0, one for each supply given.

    Each stage is timed by the model at its transition's supply and its next stage's pin capacitance,
    and then corrected for its neighbours where they are given (chain.Neighbours). Its output edge
    is the next stage's input edge, at the same time and with the same slew. A supply outside the
    model's sweep ends the run.
    """
    pattern = ring.ring_pattern(cell)
    output = cell.ring["output"]
    lowest, highest = float(np.min(model.supplies)), float(np.max(model.supplies))
    transitions = []
    moment, slew, edge = 0.0, first_slew_ps, "rise"
    for index, vdd in enumerate(supplies):
        stage = index % stages + 1
        where = f"stage {stage} ({edge} input at {moment:.1f} ps): "
        if not lowest - 1e-9 <= vdd <= highest + 1e-9:
            raise RunError(f"{where}the effective supply {vdd:.4f} V is outside the swept {lowest:g} to {highest:g} V")
        out_edge = pattern.output_edge(output, edge)
        transition = Transition(stage, pattern.key, output, edge, moment, slew, load[out_edge], vdd)
        predict(model, [transition])
        if neighbours is not None:
            transition.event = neighbours.apply(edge, vdd, transition.event, where)
        moment, slew, edge = transition.t_out_ps, transition.event.slew_ps, out_edge
        transitions.append(transition)
    return transitions


def transitions_count(stages=ring.STAGES):
    """Enough transitions for PERIODS whole periods of stage 1's rising input."""
    return 2 * stages * ring.PERIODS + 1


def period_of(transitions):
    """The mean of the last JUDGED periods of stage 1's rising input, and their window in ps."""
    rising = [transition.t_in_ps for transition in transitions if transition.stage == 1 and transition.edge == "rise"]
    if len(rising) < ring.JUDGED + 1:
        raise RunError(f"the ring made {len(rising) - 1} periods, fewer than {ring.JUDGED}")
    judged = rising[-ring.JUDGED - 1:]
    return (judged[-1] - judged[0]) / ring.JUDGED, (judged[0], judged[-1])


@dataclass
class Result:
    period_ps: float
    window_ps: tuple
    transitions: list
    passes: int
    supplies: list
    vpwr: np.ndarray = None  # each tap's rail over the steps, when there is a rail
    vgnd: np.ndarray = None
    seconds: dict = field(default_factory=dict)  # spent timing, placing and solving, in the loop


def settle_slew(model, cell, load, vdd, stages=ring.STAGES, neighbours=None):
    """The slew that stage 1's rising input has in a ring on ideal supplies, to start every run from."""
    transitions = propagate(model, cell, load, [vdd] * transitions_count(stages), stages=stages, neighbours=neighbours)
    return [transition.slew_ps for transition in transitions if transition.stage == 1 and transition.edge == "rise"][-1]


def flat(model, cell, load, vdd, stages=ring.STAGES, neighbours=None):
    """The ring on ideal supplies."""
    first = settle_slew(model, cell, load, vdd, stages, neighbours)
    transitions = propagate(model, cell, load, [vdd] * transitions_count(stages), first, stages, neighbours)
    period, window = period_of(transitions)
    return Result(period, window, transitions, 1, [vdd] * len(transitions))


def loop(model, cell, load, vdd, row, log=print, most_passes=MOST_PASSES, stages=ring.STAGES, neighbours=None):
    """The ring on a rail: time, place, solve and take each transition's supply until nothing moves.

    It stops when no transition moves by more than EVENT_PS and the period by less than
    PERIOD_SHARE of itself, and fails after most_passes with its last figures.
    """
    seconds = {"timing": 0.0, "placing": 0.0, "solving": 0.0}
    start = time.monotonic()
    first = settle_slew(model, cell, load, vdd, stages, neighbours)
    supplies = [vdd] * transitions_count(stages)
    previous, moved, change = None, float("nan"), float("nan")
    for passes in range(1, most_passes + 1):
        transitions = propagate(model, cell, load, supplies, first, stages, neighbours)
        period, window = period_of(transitions)
        seconds["timing"] += time.monotonic() - start
        if previous is None:
            log(f"  pass {passes}: period {period:.3f} ps at {vdd:g} V throughout")
        else:
            moved = max(abs(now.t_in_ps - before.t_in_ps) for now, before in zip(transitions, previous[0]))
            change = abs(period - previous[1])
            log(f"  pass {passes}: period {period:.3f} ps, transitions moved by up to {moved:.3f} ps")
            if moved <= EVENT_PS and change <= PERIOD_SHARE * period:
                return Result(period, window, transitions, passes, supplies, vpwr[row.taps], vgnd[row.taps], seconds)
        if passes == most_passes:
            break

        # place the currents, solve the rail and take each transition's supply
        start = time.monotonic()
        steps = int(np.ceil((transitions[-1].t_out_ps + period) / STEP_PS))
        vpwr_a, vgnd_a = place(row, transitions, steps)
        seconds["placing"] += time.monotonic() - start
        start = time.monotonic()
        vpwr, vgnd = rail.solve(row, STEP_PS * 1e-12, vpwr_a, vgnd_a, vdd)
        seconds["solving"] += time.monotonic() - start
        start = time.monotonic()
        supplies = effective_supplies(row, [(item.stage, item.t_in_ps, item.t_out_ps) for item in transitions],
                                      vpwr, vgnd)
        previous = (transitions, period)
    raise RunError(f"the loop did not settle in {most_passes} passes: period {period:.3f} ps, which moved by "
                   f"{change:.4g} ps, and transitions moved by up to {moved:.4g} ps in the last pass")


def shift_error_pct(flat_ps, droop_ps, spice_ideal_ps, spice_rail_ps, threshold_pct=2.0):
    """The model's period shift from the drop against ngspice's, in per cent of ngspice's shift.

    None where ngspice's shift is no more than threshold_pct of its ideal period, where it is not judged.
    """
    spice_shift = spice_rail_ps - spice_ideal_ps
    if abs(spice_shift) <= threshold_pct / 100.0 * spice_ideal_ps:
        return None
    return 100.0 * abs((droop_ps - flat_ps) - spice_shift) / abs(spice_shift)


def droop_share_pct(flat_ps, droop_ps, sta_ps, spice_rail_ps, threshold_pct=5.0):
    """The part of the gap between ngspice on the rail and sign-off that the model gives the cells' own drop.

    None where the gap is no more than threshold_pct of ngspice's period, where it is not printed.
    """
    gap = spice_rail_ps - sta_ps
    if abs(gap) <= threshold_pct / 100.0 * spice_rail_ps:
        return None
    return 100.0 * (droop_ps - flat_ps) / gap
