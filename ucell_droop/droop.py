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
    delay_ps: float = float("nan")  # the timed output's, once timed
    out_slew_ps: float = float("nan")
    event: object = field(default=None, repr=False)  # delay, slew and waveforms, once predicted

    @property
    def t_out_ps(self):
        return self.t_in_ps + self.delay_ps if self.output else self.t_in_ps


def predict(model, transitions, neighbours=None):
    """Each transition's event at its own supply, corrected for its neighbours where they are given: one
    prediction, and one waveform of each supply, each."""
    for transition in transitions:
        event = model.predict(transition.pattern, transition.output, transition.edge, transition.slew_ps,
                              transition.load_ff, transition.vdd)
        if neighbours is not None:
            event = neighbours.apply(transition.edge, transition.vdd, event,
                                     f"stage {transition.stage} at {transition.t_in_ps:.1f} ps: ")
        transition.event = event
    return transitions


class Placed:
    """Every transition's VPWR and VGND waveforms as running charges on the time axis, ready to be read
    as the mean current in any run of steps. Each waveform is read only over the steps that it spans,
    so placing costs in proportion to the transitions and not to the steps."""

    def __init__(self, row, transitions, step_ps=STEP_PS):
        self.step_ps = step_ps
        self.nodes, self.rails, self.edges, self.running, first, last = [], [], [], [], [], []
        for transition in transitions:
            event = transition.event
            for side, edges, current in ((0, event.vpwr_edges_ps, event.i_vpwr_ua),
                                         (1, event.vgnd_edges_ps, event.i_vgnd_ua)):
                edges = transition.t_in_ps + np.asarray(edges, float)
                self.nodes.append(row.taps[transition.stage - 1])
                self.rails.append(side)
                self.edges.append(edges)
                self.running.append(np.concatenate([[0.0], np.cumsum(np.asarray(current, float) * 1e-6 * np.diff(edges))]))
                first.append(int(np.floor(edges[0] / step_ps)))
                last.append(int(np.ceil(edges[-1] / step_ps)))
        self.first, self.last = np.array(first, int), np.array(last, int)

    def add(self, vpwr_a, vgnd_a, start):
        """Add the mean current of every waveform over the steps from start to the arrays' last row (the
        arrays are steps by nodes)."""
        stop = start + vpwr_a.shape[0]
        for index in np.flatnonzero((self.first < stop) & (self.last > start)):
            low, high = max(self.first[index], start, 0), min(self.last[index], stop)
            if high <= low:
                continue
            grid = np.arange(low, high + 1) * self.step_ps
            means = np.diff(np.interp(grid, self.edges[index], self.running[index])) / self.step_ps
            (vgnd_a if self.rails[index] else vpwr_a)[low - start:high - start, self.nodes[index]] += means


class Windows:
    """The mean supply at a tap over windows of steps, gathered chunk by chunk from running sums of each
    tap's drop, so that no array of every step is held."""

    def __init__(self, row, windows, steps, step_ps=STEP_PS):
        nodes = np.array([row.taps[stage - 1] for stage, _, _ in windows], int)
        first = np.array([int(t_in / step_ps) for _, t_in, _ in windows], int)
        last = np.maximum(np.array([int(np.ceil(t_out / step_ps)) for _, _, t_out in windows], int), first + 1)
        if len(windows) and (first.min() < 0 or last.max() > steps):
            raise RunError(f"a supply window runs from step {first.min()} to {last.max()}, outside the "
                           f"{steps} steps solved")
        self.tapped, self.row_of = np.unique(nodes, return_inverse=True)
        self.first, self.last = first, last
        self.at_first, self.at_last = np.zeros(len(windows)), np.zeros(len(windows))
        self.offset = np.zeros(len(self.tapped))

    def add(self, drop, start):
        """Take in the drop (VPWR less VGND less nominal) at the tapped nodes over the steps from start
        (steps by tapped nodes)."""
        running = self.offset + np.cumsum(drop, axis=0)
        stop = start + drop.shape[0]
        for ends, values in ((self.first, self.at_first), (self.last, self.at_last)):
            inside = np.flatnonzero((ends > start) & (ends <= stop))
            values[inside] = running[ends[inside] - start - 1, self.row_of[inside]]
        self.offset = running[-1].copy()

    def means(self):
        """Each window's mean drop."""
        return (self.at_last - self.at_first) / (self.last - self.first)


def run_rail(row, transitions, steps, vdd, windows, step_ps=STEP_PS, keep_taps=False, seconds=None):
    """Place the transitions' currents and solve the rail chunk by chunk over the steps.

    Returns each window's effective supply, the mean of VPWR less VGND at its stage's tap from t_in to
    t_out (windows are (stage, t_in_ps, t_out_ps)), and with keep_taps each tap's VPWR and VGND at every
    step (taps by steps)."""
    seconds = seconds if seconds is not None else {}
    start = time.monotonic()
    placed = Placed(row, transitions, step_ps)
    gathered = Windows(row, windows, steps, step_ps)
    solver = rail.Solver(row, step_ps * 1e-12, vdd)
    taps = (np.empty((len(row.taps), steps)), np.empty((len(row.taps), steps))) if keep_taps else None
    currents = (np.empty((rail.CHUNK_STEPS, row.nodes)), np.empty((rail.CHUNK_STEPS, row.nodes)))
    seconds["placing"] = seconds.get("placing", 0.0) + time.monotonic() - start
    for first in range(0, steps, rail.CHUNK_STEPS):
        count = min(rail.CHUNK_STEPS, steps - first)
        start = time.monotonic()
        vpwr_a, vgnd_a = currents[0][:count], currents[1][:count]
        vpwr_a.fill(0.0)
        vgnd_a.fill(0.0)
        placed.add(vpwr_a, vgnd_a, first)
        seconds["placing"] += time.monotonic() - start
        start = time.monotonic()
        vpwr, vgnd = solver.advance(vpwr_a, vgnd_a)
        gathered.add(vpwr[:, gathered.tapped] - vgnd[:, gathered.tapped] - vdd, first)
        if keep_taps:
            taps[0][:, first:first + count], taps[1][:, first:first + count] = vpwr[:, row.taps].T, vgnd[:, row.taps].T
        seconds["solving"] = seconds.get("solving", 0.0) + time.monotonic() - start
    supplies = [float(vdd + mean) for mean in gathered.means()]
    return (supplies, taps) if keep_taps else supplies


def propagate(model, cell, load, supplies, first_slew_ps=FIRST_SLEW_PS, stages=ring.STAGES, neighbours=None):
    """The ring's transitions from stage 1's rising input at 0, one for each supply given, timed but
    without their waveforms (predict adds them).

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
        delay, out_slew = model.timing(pattern.key, output, edge, slew, load[out_edge], vdd)
        if neighbours is not None:
            delay, out_slew = neighbours.timing(edge, vdd, delay, out_slew, where)
        transition.delay_ps, transition.out_slew_ps = delay, out_slew
        moment, slew, edge = transition.t_out_ps, out_slew, out_edge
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
    seconds: dict = field(default_factory=dict)  # spent timing, predicting waveforms, placing and solving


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
    seconds = {"timing": 0.0, "waveforms": 0.0, "placing": 0.0, "solving": 0.0}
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
                return Result(period, window, transitions, passes, supplies, seconds)
        if passes == most_passes:
            break

        # predict the waveforms, then place them, solve the rail and take each transition's supply
        start = time.monotonic()
        predict(model, transitions, neighbours)
        seconds["waveforms"] += time.monotonic() - start
        steps = int(np.ceil((transitions[-1].t_out_ps + period) / STEP_PS))
        supplies = run_rail(row, transitions, steps, vdd,
                            [(item.stage, item.t_in_ps, item.t_out_ps) for item in transitions], seconds=seconds)
        for transition in transitions:
            transition.event = None
        previous = (transitions, period)
        start = time.monotonic()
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
