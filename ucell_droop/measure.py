"""Measurement of raw transients"""

from dataclasses import dataclass

import numpy as np

from . import ccs, ngspice
from .errors import RunError

SAMPLES = 256
WINDOW_PS = 1.0  # of each peak, the rail's own time step
TIME_BASE = "ramp-even, then geometric from the ramp's end"
SETTLED = 0.01  # share of vdd by which an output may miss its rail at the end of a window
TAIL_SHARE = 0.01  # of a supply's charge that may lie past the end of its kept waveform


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` at which value crosses level in the given sense, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level if rising else value <= level
    start = np.searchsorted(time, after, side="left")
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise RunError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")


def transition(time, value, vdd, rising, after, low=0.2, high=0.8):
    """The 20-80% time of an edge that starts after `after`."""
    first = crossing(time, value, (low if rising else high) * vdd, rising, after)
    second = crossing(time, value, (high if rising else low) * vdd, rising, first)
    return second - first


def integral(time, current, start, stop):
    """Trapezoidal integral of a current over [start, stop], the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2.0)


def bin_edges(first, last, bins=SAMPLES):
    """Edges of a waveform's bins, in the units of first and last: half of them even over the input ramp,
    from first to -first, and the rest growing geometrically from the ramp's end to last.

    Times are from the input's 50% crossing, so the ramp runs from first to -first. The first bin after
    the ramp is as wide as a ramp bin, and each one after it wider by a fixed ratio, so a spike that an
    internal stage draws a fixed time after the input sits in bins of the same width at every load,
    while the output's own edge, which widens with the load, gets bins that widen with it. Even bins
    over the span instead grew with the load and read a short spike as its charge over several ps.
    """
    half = bins // 2
    ramp_end = -first
    ramp = np.linspace(first, ramp_end, half + 1)
    after = bins - half
    width = (ramp_end - first) / half
    length = last - ramp_end
    if not (width > 0 and length > 0):
        raise RunError(f"a waveform from {first:.4g} to {last:.4g} has no ramp or nothing after it")
    if length <= after * width:
        return np.concatenate([ramp, np.linspace(ramp_end, last, after + 1)[1:]])
    ratio = growth(length / width, after)
    widths = width * ratio ** np.arange(after)
    tail = ramp_end + np.cumsum(widths) * (length / widths.sum())
    tail[-1] = last
    return np.concatenate([ramp, tail])


def growth(total, count):
    """The ratio r > 1 at which count geometric widths, the first 1, add up to total (> count)."""
    low, high = 1.0, 2.0
    while (high ** count - 1.0) / (high - 1.0) < total:
        high *= 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (middle ** count - 1.0) / (middle - 1.0) < total:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def binned(time, current, edges):
    """Mean current in each bin between edges, from the running charge.

    Each bin holds exactly the charge that flowed in it, so a spike narrower than a bin is spread
    over the bin instead of being missed or caught by sampling.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2.0)])
    return np.diff(np.interp(edges, time, charge)) / np.diff(edges)


def window_means(edges_ps, current, where="a waveform", window_ps=WINDOW_PS):
    """Mean current over every window of window_ps, at every start where the mean can turn: where the
    window's start or its end meets a bin edge. The means between those starts lie on lines, so the
    largest and least of them are exact for the binned waveform, wherever the bins fall. Several
    waveforms on the same edges can be given as rows of one array, and their means come back as rows.

    Returns the starts and the means."""
    edges, current = np.asarray(edges_ps, float), np.asarray(current, float)
    if not (np.isfinite(edges).all() and np.isfinite(current).all()):
        raise RunError(f"{where} holds a value that is not a number")
    widths, bins = edges[1:] - edges[:-1], current.shape[-1] if current.ndim else 0
    if len(edges) != bins + 1 or (widths <= 0).any():
        raise RunError(f"{where} has {len(edges)} bin edges for {bins} bins, or edges out of order")
    if edges[-1] - edges[0] < window_ps:
        raise RunError(f"{where} spans {edges[-1] - edges[0]:.4g} ps, less than the {window_ps:g} ps window of its peaks")

    # find every start once, in order, whose window lies inside the span
    starts = np.concatenate((edges, edges - window_ps))
    starts.sort()
    starts = starts[starts.searchsorted(edges[0]):starts.searchsorted(edges[-1] - window_ps, side="right")]
    starts = starts[np.concatenate(([True], starts[1:] != starts[:-1]))]
    count = len(starts)
    times = np.concatenate((starts, starts + window_ps))

    # read each waveform's running charge at both ends of every window
    running = np.zeros(current.shape[:-1] + edges.shape)
    np.cumsum(current * widths, axis=-1, out=running[..., 1:])
    if current.ndim == 1:
        charges = np.interp(times, edges, running)
        return starts, (charges[count:] - charges[:count]) / window_ps
    means = np.empty(current.shape[:-1] + starts.shape)
    for row, found in zip(running.reshape(-1, len(edges)), means.reshape(-1, count)):
        charges = np.interp(times, edges, row)
        np.divide(charges[count:] - charges[:count], window_ps, out=found)
    return starts, means


def peaks(edges_ps, current, where="a waveform"):
    """A supply's peak draw and peak return: the largest mean current drawn from it and the largest
    returned into it over any window of WINDOW_PS, each 0 where the current never flows that way.

    Currents are positive the way the supply feeds a switching cell, out of VPWR and into VGND. The two
    are kept apart because a fast input pushes a coupling spike back into a supply inside its ramp that
    can be larger than the lobe that droops the rail (fourth review R13).
    """
    _, means = window_means(edges_ps, current, where)
    return max(float(means.max()), 0.0), max(float(-means.min()), 0.0)


def receiver_capacitance(time, pin_current, ramp_start_s, ramp_s, vdd, rising):
    """The pin's charge over the first and the second half of its input ramp, each over half the swing.

    pin_current flows into the pin. Both figures are positive on either edge.
    """
    middle = ramp_start_s + ramp_s / 2.0
    first = integral(time, pin_current, ramp_start_s, middle)
    second = integral(time, pin_current, middle, ramp_start_s + ramp_s)
    sign = 1.0 if rising else -1.0
    return sign * first / (0.5 * vdd), sign * second / (0.5 * vdd)


def charge_settled(time, current, start, stop):
    """The time after which a current's running charge from start stays within TAIL_SHARE of its total
    by stop, measured against the largest the running charge gets."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    moments, values = time[inside], current[inside]
    running = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(moments) / 2.0)])
    scale = np.max(np.abs(running))
    if not scale > 0:
        return start
    away = np.flatnonzero(np.abs(running - running[-1]) > TAIL_SHARE * scale)
    return float(moments[min(away[-1] + 1, len(moments) - 1)]) if len(away) else start


def settled_current(time, current, stop, span):
    """Mean current over the last `span` seconds before stop: the leakage of the state reached."""
    return integral(time, current, stop - span, stop) / span


@dataclass
class Edge:
    delay: float  # s, input 50% to output 50%
    slew: float  # s, output 20-80%
    q_vpwr: float  # C drawn from VPWR over the window, less leakage
    q_vgnd: float  # C returned into VGND over the window, less leakage
    q_pin: float  # C into the related pin over the window
    i_vpwr: np.ndarray  # A, mean current in each of the SAMPLES bins of bin_edges over the span
    i_vgnd: np.ndarray
    span: tuple  # s, the waveform's first and last time, from the input 50% crossing
    receiver: tuple = (float("nan"), float("nan"))  # F, over the first and second half of the input ramp
    vector: object = None  # the CCS vector of the timed output (ccs.Vector), where asked for


def measure_edge(vectors, vdd, rising, window, ramp, output=None, direction=None, load_f=None):
    """Measure one input edge of a transient inside window (start, stop); the input ramp starts at start.

    direction is the output's sense ("rise" or "fall") when an output is timed, else None. With
    load_f, the timed output's CCS vector is taken too.
    """
    time = vectors["time"]
    start, stop = window

    # time the output from the input's 50% crossing
    t_in = crossing(time, vectors["v(in)"], 0.5 * vdd, rising, start)
    delay = slew = float("nan")
    end = t_in + ramp
    if output:
        out = vectors[f"v(out_{output.lower()})"]
        out_rising = direction == "rise"
        t_out = crossing(time, out, 0.5 * vdd, out_rising, start)
        delay = t_out - t_in
        slew = transition(time, out, vdd, out_rising, start)
        final = np.interp(stop, time, out)
        if abs(final - (vdd if out_rising else 0.0)) > SETTLED * vdd:
            raise RunError(f"output {output} has not settled by {stop:.4g} s ({final:.4g} V)")

        # The kept waveform ends 2.5 full-swing output ramps after the output's 50% crossing, so that
        # it holds the edge's tail; the charges below are integrated over the whole window all the same.
        end = max(end, t_out + 2.5 * slew / 0.6)

    # Leakage is the mean over the last 20 ps of the window (5% of it when shorter), where the
    # settling gap guarantees that the state has been reached.
    span = min(0.05 * (stop - start), 20e-12)
    vpwr = -vectors["i(vpwr)"]
    vgnd = vectors["i(vgnd)"]
    leak_vpwr = settled_current(time, vpwr, stop, span)
    leak_vgnd = settled_current(time, vgnd, stop, span)

    # The kept waveform also runs until each supply's charge is within TAIL_SHARE of its whole, so
    # that a slow tail stays in it: a quiet a22oi_2 input charges a node between its stacked devices
    # long after its own ramp, and a waveform cut at the ramp's end held 2.9 of 4.7 fC.
    end = max(end, charge_settled(time, vpwr - leak_vpwr, start, stop), charge_settled(time, vgnd - leak_vgnd, start, stop))

    # integrate each supply's charge less its leakage, and the related pin's charge
    q_vpwr = integral(time, vpwr, start, stop) - leak_vpwr * (stop - start)
    q_vgnd = integral(time, vgnd, start, stop) - leak_vgnd * (stop - start)
    q_pin = -integral(time, vectors["i(vin)"], start, stop)

    # bin the supply waveforms from the start of the input ramp to its end and on to the output's tail
    first = -ramp / 2.0
    last = min(max(end, t_in + ramp / 2.0 + 1e-12), stop) - t_in
    edges = t_in + bin_edges(first, last)

    # take the receiver capacitance and the CCS vector from the start of the input ramp
    receiver = receiver_capacitance(time, -vectors["i(vin)"], start, ramp, vdd, rising)
    vector = None
    if output and load_f is not None:
        inside = (time >= start) & (time <= stop)
        vector = ccs.vector(time[inside], out[inside], load_f, vdd, start, direction == "rise",
                            f"output {output} {direction}: ")
    return Edge(delay, slew, q_vpwr, q_vgnd, q_pin, binned(time, vpwr - leak_vpwr, edges),
                binned(time, vgnd - leak_vgnd, edges), (first, last), receiver, vector)


def check_levels(vectors, vdd, cell, pattern, stop, pin_level):
    """Every output ends a window at the level that the cell's function gives, timed or not."""
    state = dict(pattern.sides) | {pattern.pin: pin_level}
    for output in cell.outputs:
        expected = cell.evaluate(output, state) * vdd
        final = float(np.interp(stop, vectors["time"], vectors[f"v(out_{output.lower()})"]))
        if abs(final - expected) > SETTLED * vdd:
            raise RunError(f"output {output} ends at {final:.4g} V where the function gives {expected:.4g} V")


def measure_run(path, run, cell, vectors_too=False):
    """Both edges of one pattern transient: {"rise": Edge, "fall": Edge}, keyed by the related pin's edge.

    With vectors_too, each edge of a timed output carries its CCS vector.
    """
    pattern = cell.pattern(run.pattern)
    vdd = run.vdd

    # read the run whole, to its stop time
    vectors, _ = ngspice.read_raw(path)
    stop = run.stop_ps * 1e-12
    ngspice.check_end(vectors, stop, str(path))

    # measure the rising edge up to t2 and the falling edge after it
    ramp = run.ramp_ps * 1e-12
    t2 = run.t2_ps * 1e-12
    edges = {}
    for rising, window in ((True, (run.t1_ps * 1e-12, t2)), (False, (t2, stop))):
        edge = "rise" if rising else "fall"
        output = run.timed or None
        direction = pattern.output_edge(output, edge) if output else None
        load_f = run.load_ff * 1e-15 if vectors_too and output else None
        edges[edge] = measure_edge(vectors, vdd, rising, window, ramp, output, direction, load_f)

        # check every output's level, timed or not, against the function
        check_levels(vectors, vdd, cell, pattern, window[1], 1 if rising else 0)
    return edges


def measure_leakage(path, vdd, states):
    """Leakage power in W of each input state, from the operating point's VPWR currents."""
    vectors, _ = ngspice.read_raw(path)
    powers = []
    for index, _ in enumerate(states):
        if f"i(vpwr{index})" not in vectors:
            raise RunError(f"{path} has no VPWR current of input state {index}")
        current = -vectors[f"i(vpwr{index})"]
        if current.size != 1:
            raise RunError(f"{path} is not an operating point")
        powers.append(float(current[0]) * vdd)
    return powers
