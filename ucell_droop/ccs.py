"""CCS driver vectors"""

from dataclasses import dataclass

import numpy as np

from .errors import RunError

START_SHARE = 0.01  # of the peak current, where a vector starts
LEAD_SHARE = 0.001  # of C times vdd, where a vector starts if its charge gets there first
CHARGE_SHARE = 0.995  # of C times vdd, where a vector ends
VALUE_SHARE = 0.02  # of the peak current, the most that the kept points may stray from the waveform
CHARGE_MISS = 0.002  # of C times vdd, the most charge that the kept points may miss, net
CHARGE_TOLERANCE = 0.01  # of C times vdd, the most that a vector's integral may miss
MOST_POINTS = 64
DIGITS = 5  # of each time in ns as the library prints it; points that print alike are merged
SUBDIVISIONS = 4


@dataclass
class Vector:
    """One CCS vector: times from the start of the input ramp, and the current into the load, which is
    negative on a falling output."""

    time_s: np.ndarray
    current_a: np.ndarray


def load_current(time, voltage, load_f, parts=SUBDIVISIONS):
    """The current into the load, C times the slope of its voltage, at ngspice's time points and at
    parts - 1 more inside each of its steps.

    The voltage is taken through a shape-preserving cubic through ngspice's points, so the current
    integrates to exactly the charge that the simulator put on the load between any two of them. The
    0 V source's own samples under gear integration integrate up to 0.9% short of C times vdd on 5 ps
    input edges with a 3.5 ps step, and mean currents placed at each step's middle lose charge where
    a coarse step follows fine ones.
    """
    from scipy.interpolate import PchipInterpolator

    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    fractions = np.arange(parts) / parts
    dense = np.append((time[:-1, None] + np.diff(time)[:, None] * fractions[None]).ravel(), time[-1])
    return dense, load_f * PchipInterpolator(time, voltage).derivative()(dense)


def _charge(time, current):
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2.0)])


def simplify(time, current, value_tolerance, charge_tolerance, most=MOST_POINTS):
    """The indexes of the points that a piecewise-linear fit needs: the ends and the peak, then the point
    furthest from the fit, until every point lies within value_tolerance and the fit's charge is within
    charge_tolerance of the waveform's."""
    charge = _charge(time, current)
    keep = {0, len(time) - 1, int(np.argmax(np.abs(current)))}
    while len(keep) < most:
        kept = np.array(sorted(keep))
        gap = np.abs(np.interp(time, time[kept], current[kept]) - current)
        fitted = (current[kept[1:]] + current[kept[:-1]]) * np.diff(time[kept]) / 2.0
        missed = np.diff(charge[kept]) - fitted
        if gap.max() <= value_tolerance and abs(missed.sum()) <= charge_tolerance:
            break

        # add the worst point, or the worst point of the segment that misses most charge
        if gap.max() > value_tolerance:
            keep.add(int(np.argmax(gap)))
            continue
        segment = int(np.argmax(np.abs(missed)))
        low, high = kept[segment], kept[segment + 1]
        if high - low < 2:
            break
        keep.add(low + 1 + int(np.argmax(gap[low + 1:high])))
    return np.array(sorted(keep))


def check(vector, load_f, vdd, where=""):
    """A vector's integral against C times vdd; a miss of more than CHARGE_TOLERANCE fails."""
    charge = abs(float(np.trapezoid(vector.current_a, vector.time_s)))
    expected = load_f * vdd
    miss = charge / expected - 1.0
    if not np.isfinite(miss) or abs(miss) > CHARGE_TOLERANCE:
        raise RunError(f"{where}CCS vector integrates to {charge * 1e15:.4g} fC against C times vdd "
                       f"{expected * 1e15:.4g} fC ({100.0 * miss:+.2f}%)")
    return miss


def vector(time, voltage, load_f, vdd, ramp_start_s, rising, where=""):
    """The CCS vector of one output edge, from the load's voltage over the edge's window.

    It starts at the last step before the current first exceeds START_SHARE of its peak, either way,
    or before its charge first exceeds LEAD_SHARE of C times vdd, either way, whichever comes first, and
    ends where its integral reaches CHARGE_SHARE of C times vdd. A waveform that never gets there
    fails, as does a vector whose kept points miss C times vdd by more than CHARGE_TOLERANCE.
    """
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise RunError(f"{where}the output's waveform is not finite")
    middle, current = load_current(time, voltage, load_f)
    sign = 1.0 if rising else -1.0
    magnitude = sign * current
    peak = float(np.max(magnitude, initial=0.0))
    if not peak > 0.0:
        raise RunError(f"{where}the output carries no current the way it switches")

    # Start before the current first exceeds its share of the peak, or before the charge first exceeds
    # its share of C times vdd: under a slow input xnor2_1's output leans 2% of the swing in at a
    # current below 0.2% of its peak, and a vector started at the current's share missed that charge.
    first = int(np.flatnonzero(np.abs(magnitude) > START_SHARE * peak)[0])
    leaning = np.flatnonzero(np.abs(_charge(middle, magnitude)) > LEAD_SHARE * load_f * vdd)
    start = max(min(first, int(leaning[0]) if len(leaning) else first) - 1, 0)
    middle, magnitude = middle[start:], magnitude[start:]

    # end where the charge reaches its share of C times vdd
    charge = _charge(middle, magnitude)
    target = CHARGE_SHARE * load_f * vdd
    past = np.flatnonzero(charge >= target)
    if not len(past):
        raise RunError(f"{where}the output's charge reaches {charge.max() * 1e15:.4g} fC, never "
                       f"{100 * CHARGE_SHARE:g}% of C times vdd ({load_f * vdd * 1e15:.4g} fC)")
    end = max(int(past[0]), 1)
    share = (target - charge[end - 1]) / (charge[end] - charge[end - 1])
    last_time = middle[end - 1] + share * (middle[end] - middle[end - 1])
    last_current = magnitude[end - 1] + share * (magnitude[end] - magnitude[end - 1])
    times = np.append(middle[:end], last_time)
    values = np.append(magnitude[:end], last_current)

    # keep the points that a piecewise-linear fit needs, each time as Liberty will print it
    kept = simplify(times, values, VALUE_SHARE * peak, CHARGE_MISS * load_f * vdd)
    printed = np.array([float(format((time - ramp_start_s) * 1e9, f".{DIGITS}g")) * 1e-9 for time in times[kept]])
    rising_times = np.concatenate([[True], np.diff(printed) > 0])
    found = Vector(printed[rising_times], sign * values[kept][rising_times])
    check(found, load_f, vdd, where)
    return found
