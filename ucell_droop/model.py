"""Supply-dependent model of each pattern's timing, charge and supply waveforms"""

import json
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import store
from .config import BUILD, EDGES
from .errors import RunError
from .measure import WINDOW_PS, bin_edges, peaks, window_means
from .simulate import ramp_ps

DEGREE = 2
# The plan's every third point of both axes missed the unseen delay and slew limit on both cells
# (model ratio 1.37 on clkinv_8 and 1.50 on nand3_1), and every second 1.13 on nand3_1: a supply
# change moves slew most where the input slew sets it. Every slew and every second load keeps the
# grid points that the sub-grid leaves out within 0.65 (nand3_1) and 0.77 (clkinv_8) of the limit.
SLEW_STRIDE = 1
LOAD_STRIDE = 2
COMPONENTS = 6
QUANTITIES = ("delay_ps", "slew_ps", "q_vpwr_fc", "q_vgnd_fc", "span_ps")
SUPPLY_CURRENTS = {"i_vpwr_ua": "q_vpwr_fc", "i_vgnd_ua": "q_vgnd_fc"}
UA_PS_PER_FC = 1000.0
PEAKS = ("draw", "return")


@dataclass(frozen=True)
class PeakRule:
    """How a supply's peak draw and peak return follow slew, load and supply: the figure kept (the peak
    times the input ramp, or the peak itself), interpolated by a shape-preserving cubic along slew and
    along load on a line in the load or in its logarithm, and its change from the nominal supply, fitted
    as a difference or as a ratio."""

    times_ramp: bool
    supply: str  # "difference" or "ratio"
    log_load: bool = False


PEAK_RULES = {"ramp": PeakRule(True, "difference"), "plain": PeakRule(False, "difference"),
              "ramp-ratio": PeakRule(True, "ratio"), "ramp-log-load": PeakRule(True, "difference", True)}
PEAK_RULE = "ramp-log-load"


class OutsideGrid(RunError):
    """A query outside the characterised grid: nothing is extrapolated."""


def model_path(cell_name, corner_name, build=None):
    return Path(build or BUILD) / "model" / corner_name / f"{cell_name}.npz"


def subgrid(count, stride):
    """The indexes that the off-nominal supplies keep of an axis of count points: the first, every
    stride-th and the last."""
    return sorted(set(range(0, count, stride)) | {count - 1})


def sub_slews(count):
    return subgrid(count, SLEW_STRIDE)


def sub_loads(count):
    return subgrid(count, LOAD_STRIDE)


def fit_change(supplies, values, nominal):
    """Each value's change from its value at the nominal supply, fitted along the leading supply axis by
    least squares of degree 2 through zero there.

    Returns coefficients of shape (2,) + values.shape[1:], of (vdd - nominal) and its square.
    """
    # scikit-learn is imported where it is used, because loading it costs every command about 3 s
    from sklearn.linear_model import LinearRegression
    from sklearn.preprocessing import PolynomialFeatures

    values = np.asarray(values, float)
    if values.shape[0] != len(supplies):
        raise RunError(f"{values.shape[0]} supplies of values for {len(supplies)} supplies")
    if not np.all(np.isfinite(values)):
        raise RunError("a value to fit along supply is not finite")
    change = values - values[store.supply_index(supplies, nominal)]
    features = PolynomialFeatures(DEGREE, include_bias=False).fit_transform((np.asarray(supplies, float) - nominal)[:, None])
    regression = LinearRegression(fit_intercept=False).fit(features, change.reshape(len(supplies), -1))
    return regression.coef_.T.reshape((DEGREE,) + values.shape[1:])


def change_at(coefficients, vdd, nominal):
    """A fitted change at one supply."""
    return _weighted([(vdd - nominal) ** power for power in range(1, DEGREE + 1)], coefficients)


def _weighted(weights, tables):
    """The sum of tables, each times its weight."""
    total = weights[0] * tables[0]
    for weight, table in zip(weights[1:], tables[1:]):
        total = total + weight * table
    return total


def _place(axis, value, name):
    """Lower index and fraction of a value on an axis; outside the axis is an error."""
    axis = np.asarray(axis, float)
    if len(axis) == 1:
        return 0, 0, 0.0
    if not axis[0] <= value <= axis[-1]:
        raise OutsideGrid(f"{name} {value:g} is outside the grid ({axis[0]:g} to {axis[-1]:g})")
    low = min(int(axis.searchsorted(value, side="right")) - 1, len(axis) - 2)
    lower, upper = axis[low:low + 2].tolist()
    return low, low + 1, float((value - lower) / (upper - lower))


def _sign(value):
    return int(value > 0) - int(value < 0)


def _end_slope(step, next_step, slope, next_slope):
    """PCHIP's slope at an end point: the three-point estimate, zero where its sign differs from the end
    interval's and at most three times that interval's slope where the next interval turns back."""
    estimate = ((2 * step + next_step) * slope - step * next_slope) / (step + next_step)
    if _sign(estimate) != _sign(slope):
        return 0.0
    if _sign(slope) != _sign(next_slope) and abs(estimate) > 3.0 * abs(slope):
        return 3.0 * slope
    return estimate


def _inner_slope(before_step, after_step, before, after):
    """PCHIP's slope at an inner point: zero at a turn or next to a flat interval, else the weighted
    harmonic mean of the two intervals' slopes."""
    if before == 0 or after == 0 or _sign(before) != _sign(after):
        return 0.0
    first, second = 2 * after_step + before_step, after_step + 2 * before_step
    return 1.0 / ((first / before + second / after) / (first + second))


def pchip(axis, values, x):
    """The shape-preserving cubic (PCHIP) through values on an axis, at x inside the axis.

    Only the interval that holds x and the interval on each side are read. The slopes are found and
    the cubic is summed in the order that scipy's PchipInterpolator uses, so the two agree to rounding,
    and a spline built over the whole axis for every point is avoided.
    """
    axis, values = np.asarray(axis, float), np.asarray(values, float)
    low = min(max(int(axis.searchsorted(x, side="right")) - 1, 0), len(axis) - 2)
    first = max(low - 1, 0)
    return _pchip_piece(axis[first:low + 3].tolist(), values[first:low + 3].tolist(), low - first, first == 0,
                        low + 3 >= len(axis), x)


def _pchip_piece(points, levels, index, at_start, at_end, x):
    """PCHIP at x on interval index of a run of points, which holds the interval on each side where the
    axis has one; at_start and at_end tell whether the run begins and ends the axis."""
    steps = [after - before for before, after in zip(points, points[1:])]
    slopes = [(after - before) / step for before, after, step in zip(levels, levels[1:], steps)]

    # find the slope at each end of the interval
    ends = []
    for point in (index, index + 1):
        if len(steps) == 1:
            ends.append(slopes[0])
        elif point == 0 and at_start:
            ends.append(_end_slope(steps[0], steps[1], slopes[0], slopes[1]))
        elif point == len(points) - 1 and at_end:
            ends.append(_end_slope(steps[-1], steps[-2], slopes[-1], slopes[-2]))
        else:
            ends.append(_inner_slope(steps[point - 1], steps[point], slopes[point - 1], slopes[point]))

    # sum the cubic on the interval from the constant term up
    step, slope, start = steps[index], slopes[index], ends[0]
    bend = (start + ends[1] - 2 * slope) / step
    offset = x - points[index]
    square = offset * offset
    return levels[index] + start * offset + ((slope - start) / step - bend) * square + bend / step * (square * offset)


def monotone_along_slew(table, slews, loads, slew_ps, load_ff):
    """A table of shape (slews, loads) at one point: linear along load, then a shape-preserving cubic
    (PCHIP) along slew through every slew of that column. It passes through every grid point and never
    overshoots its neighbours, and it follows a column whose steepness changes within one interval,
    which a straight line between two slews cuts across."""
    slews = np.asarray(slews, float)
    low = _place(slews, slew_ps, "input slew (ps)")[0]
    columns = _place(loads, load_ff, "load (fF)")
    return _along_slew(np.asarray(table, float)[None], slews, low, columns, float(slew_ps))


def _along_slew(tables, slews, low, columns, slew_ps, weights=(1.0,)):
    """monotone_along_slew of the weighted sum of tables (a fitted change, weighted by the powers of
    the supply's offset), with the slew's interval (low) and the load's place (lower, upper, fraction)
    already found."""
    j0, j1, v = columns
    first = max(low - 1, 0)
    column = None
    for weight, rows in zip(weights, np.asarray(tables)[:, first:low + 3, j0:j1 + 1].tolist()):
        blended = [weight * ((1 - v) * row[0] + v * row[-1]) for row in rows]
        column = blended if column is None else [total + part for total, part in zip(column, blended)]
    if len(slews) == 1:
        return column[0]
    return _pchip_piece(slews[first:low + 3].tolist(), column, low - first, first == 0, low + 3 >= len(slews), slew_ps)


def _blend(table, rows, columns):
    """A table between two rows and two columns, each given as (lower, upper, fraction)."""
    i0, i1, u = rows
    j0, j1, v = columns
    return ((1 - u) * (1 - v) * table[i0][j0] + u * (1 - v) * table[i1][j0]
            + (1 - u) * v * table[i0][j1] + u * v * table[i1][j1])


def _corners(table, rows, columns):
    """The values of a table (over its last two axes) around a point as nested lists, with the point's
    rows and columns among them."""
    (i0, i1, u), (j0, j1, v) = rows, columns
    return table[..., i0:i1 + 1, j0:j1 + 1].tolist(), (0, i1 - i0, u), (0, j1 - j0, v)


def charge(edges_ps, current_ua):
    """The charge in fC of a binned waveform: bin currents over bins between edges."""
    edges_ps = np.asarray(edges_ps, float)
    return float((current_ua * (edges_ps[1:] - edges_ps[:-1])).sum()) / UA_PS_PER_FC


def shoulder_pulse(edges, current):
    """A pulse of unit area that follows the waveform's magnitude, vanishes at its largest draw and at its
    largest return, and is zero over the windows that those peaks are read in.

    It spreads a correction over the event where current flows and leaves both peaks where the model
    put them; a pulse over the whole span instead moved the peaks of short events by up to 12%.
    """
    edges, current = np.asarray(edges, float), np.asarray(current, float)

    # divide each bin by the largest bin of its sign, or by one where that sign never occurs
    draw, back = max(current.max(), 0.0), max(-current.min(), 0.0)
    pulse = np.abs(current) * (1.0 - current / np.where(current > 0, draw or 1.0, -back or -1.0))
    if edges[-1] - edges[0] >= WINDOW_PS:
        starts, means = window_means(edges, current, "a rebuilt waveform")
        for start in (starts[means.argmax()], starts[means.argmin()]):
            # clear the bins that end after the window's start and begin before its end
            pulse[max(int(edges.searchsorted(start, side="right")) - 1, 0):edges.searchsorted(start + WINDOW_PS)] = 0.0
    area = (pulse * (edges[1:] - edges[:-1])).sum()
    if area <= 0:
        raise RunError("a waveform with one level throughout can't take a charge correction")
    return pulse / area


def correct_charge(edges_ps, current_ua, charge_fc, draw=None, back=None):
    """Add a unit-area pulse times the missing charge, so that the waveform holds exactly the charge.

    The waveform is never multiplied, because a supply's net charge can pass through zero while its
    lobes stay large, and a ratio there would invert or blow up the waveform. Given the peak draw and
    return, no bin is moved past them: the pulse is scaled up until the bins held at those bounds
    carry the charge, and only what they can't carry is spread evenly over the span. A long slow draw
    whose charge the shape's coarse late bins lost would otherwise come back as one bin above the draw.
    The scale is solved exactly, and the little that rounding leaves of the charge rides on the pulse,
    so that bins without current stay at zero.
    """
    edges_ps, current_ua = np.asarray(edges_ps, float), np.asarray(current_ua, float)
    widths = edges_ps[1:] - edges_ps[:-1]
    missing = (charge_fc - float((current_ua * widths).sum()) / UA_PS_PER_FC) * UA_PS_PER_FC
    pulse = shoulder_pulse(edges_ps, current_ua)
    if draw is None or missing == 0.0:
        return current_ua + missing * pulse

    # bound the bins by the draw when charge is added and by the return when it is taken away
    bound = np.maximum(current_ua, draw) if missing > 0 else np.minimum(current_ua, -back)
    scale = _pulse_scale(abs(missing), bound - current_ua if missing > 0 else current_ua - bound, pulse, widths)
    if scale is None:
        corrected = np.where(pulse > 0, bound, current_ua)
        return corrected + (missing - ((corrected - current_ua) * widths).sum()) / (edges_ps[-1] - edges_ps[0])
    if missing > 0:
        corrected = np.minimum(current_ua + scale * pulse, bound)
    else:
        corrected = np.maximum(current_ua - scale * pulse, bound)
    return corrected + (missing - ((corrected - current_ua) * widths).sum()) * pulse


def _pulse_scale(missing, room, pulse, widths):
    """The scale at which a unit-area pulse moves bins by exactly the missing charge (given as positive)
    when each bin stops after moving by its room; None when every bin at its bound still moves less.

    Each bin reaches its room at its own scale, so the charge moved is piecewise linear in the scale.
    Sorting those scales gives the charge at each, and the piece that holds the missing charge is
    solved as a line. Most corrections move no bin that far, and the scale is the missing charge.
    """
    if (missing * pulse <= room).all():
        return missing
    moving = np.flatnonzero(pulse > 0)
    limits = room[moving] / pulse[moving]
    order = moving[limits.argsort(kind="stable")]
    limits.sort(kind="stable")
    held = (room * widths)[order].cumsum()
    rates = (pulse * widths)[order][::-1].cumsum()[::-1]

    # find the charge moved at each bin's limit, the bins up to it held and the rest still moving
    carried = held + limits * np.append(rates[1:], 0.0)
    piece = int((carried >= missing).argmax())
    if carried[piece] < missing:
        return None
    return (missing - (held[piece - 1] if piece else 0.0)) / rates[piece]


def to_peaks(edges, shape, draw, back):
    """A shape whose positive part is scaled to a peak draw and whose negative part to a peak return, each
    read over the peaks' window; a part that the shape lacks stays empty."""
    parts = np.empty((2,) + np.shape(shape))
    positive, negative = np.maximum(shape, 0.0, out=parts[0]), np.minimum(shape, 0.0, out=parts[1])
    _, means = window_means(edges, parts, "the rebuilt waveform")
    shape_draw, shape_back = max(float(means[0].max()), 0.0), max(float(-means[1].min()), 0.0)
    return (positive * (draw / shape_draw if shape_draw > 0 else 0.0)
            + negative * (back / shape_back if shape_back > 0 else 0.0))


@dataclass(frozen=True)
class Point:
    """A query of a model: its input slew, the powers of its supply's offset from nominal that weight a
    fitted change, and where the slew and the load fall on each axis, as (lower, upper, fraction). The
    axes are the grid's, the sub-grid's and those that the peak rule reads the loads on."""

    slew_ps: float
    powers: list
    slews: tuple
    sub_slews: tuple
    loads: tuple
    sub_loads: tuple
    peak_loads: tuple
    peak_sub_loads: tuple


@dataclass
class Event:
    """What the model gives for one input edge; each supply's bins, in time from the input's 50% crossing."""

    delay_ps: float
    slew_ps: float
    q_vpwr_fc: float
    q_vgnd_fc: float
    vpwr_edges_ps: np.ndarray  # one more than the bins
    i_vpwr_ua: np.ndarray  # mean current in each bin
    vgnd_edges_ps: np.ndarray
    i_vgnd_ua: np.ndarray


def landmark_edges(first, centre, last, bins):
    """Bin edges with half the bins from first to the centre's time and half from there to last."""
    half = bins // 2
    steps = np.arange(bins - half + 1, dtype=float)

    # space each half as np.linspace does, and set the centre and the last edge exactly
    edges = np.empty(bins + 1)
    edges[:half + 1] = steps[:half + 1] * ((centre - first) / half) + first
    edges[half:] = steps * ((last - centre) / (bins - half)) + centre
    edges[-1] = last
    return edges


def centre_time(edges, current):
    """The time by which half of the magnitude of a binned waveform has flowed."""
    running = np.concatenate([[0.0], np.cumsum(np.abs(current) * np.diff(edges))])
    return float(np.interp(0.5 * running[-1], running, edges))




def rebin(edges, current, new_edges):
    """Mean current in new bins, from the running charge of a binned waveform."""
    edges, new_edges = np.asarray(edges, float), np.asarray(new_edges, float)
    charge = np.zeros(len(edges))
    np.cumsum(current * (edges[1:] - edges[:-1]), out=charge[1:])
    charge = np.interp(new_edges, edges, charge)
    return (charge[1:] - charge[:-1]) / (new_edges[1:] - new_edges[:-1])


def _shapes(values, spans):
    """Each binned waveform on bins that put its centre in the middle, scaled to a unit largest bin, with
    its centre time, peak draw and peak return."""
    bins = values.shape[-1]
    shapes = np.empty(values.shape)
    centre = np.empty(values.shape[:-1])
    draw, back = np.empty(values.shape[:-1]), np.empty(values.shape[:-1])
    for index in np.ndindex(values.shape[:-1]):
        edges = bin_edges(*spans[index], bins)
        centre[index] = centre_time(edges, values[index])
        draw[index], back[index] = peaks(edges, values[index], f"the stored waveform at point {index}")
        shapes[index] = rebin(edges, values[index], landmark_edges(edges[0], centre[index], edges[-1], bins))
    if np.any(np.max(np.abs(shapes), axis=-1) <= 0):
        raise RunError("a stored waveform is zero throughout")
    return shapes / np.max(np.abs(shapes), axis=-1)[..., None], centre, {"draw": draw, "return": back}


def peak_figure(peak, ramp, rule):
    """The figure that a rule interpolates: the peak, or the peak times the input ramp."""
    return peak * ramp if rule.times_ramp else peak


def fit_peak(supplies, figures, nominal, rule):
    """A peak figure's change from the nominal supply, as a difference or as a ratio to its nominal value
    less one (none where the nominal value is zero)."""
    figures = np.asarray(figures, float)
    if rule.supply == "ratio":
        base = figures[store.supply_index(supplies, nominal)]
        figures = np.where(base > 0, figures / np.where(base > 0, base, 1.0), 1.0)
    return fit_change(supplies, figures, nominal)


def _waveforms(values, spans, supplies, nominal, sub, rule):
    """The waveform model of one supply current: (supplies, slews, loads, bins) at the sub-grid points
    (sub) off the nominal supply.

    Each waveform is moved onto bins that put the time by which half its magnitude has flowed at the
    middle, so that neighbouring grid points line up and blending them does not smear the pulse, and
    scaled to a unit largest bin. At the nominal supply the shapes of each input slew are reduced to
    principal components over its loads. The peak draw and the peak return are figures of their own,
    kept as the rule says, and they, the centre's time and each bin of the shape follow supply as a
    change from their nominal value, fitted at the sub-grid points, so no scale ever comes from a net
    charge.
    """
    from sklearn.decomposition import PCA

    index = store.supply_index(supplies, nominal)
    bins = values.shape[-1]
    shapes, centre, peak = _shapes(values[index], spans[index])
    slews, loads = sub
    grid = np.ix_(range(len(supplies)), slews, loads)
    sub_shapes, sub_centre, sub_peak = _shapes(values[grid], spans[grid])

    # one basis for each input slew, over its loads at the nominal supply
    count = min(COMPONENTS, shapes.shape[1], bins)
    means = np.empty((shapes.shape[0], bins))
    components = np.zeros((shapes.shape[0], count, bins))
    weights = np.zeros(shapes.shape[:2] + (count,))
    for slew in range(shapes.shape[0]):
        # a transition that switches no output has one load, its own shape and no components
        if shapes.shape[1] == 1:
            means[slew] = shapes[slew, 0]
            continue
        analysis = PCA(n_components=count, svd_solver="full").fit(shapes[slew])
        means[slew], components[slew] = analysis.mean_, analysis.components_
        weights[slew] = analysis.transform(shapes[slew])
    ramp = -2.0 * spans[index][..., 0]
    sub_ramp = -2.0 * spans[grid][..., 0]
    fitted = {"mean": means, "components": components, "weights": weights,
              "shape_change": fit_change(supplies, sub_shapes, nominal),
              "centre": centre, "centre|change": fit_change(supplies, sub_centre, nominal)}
    for kind in PEAKS:
        fitted[kind] = peak_figure(peak[kind], ramp, rule)
        fitted[f"{kind}|change"] = fit_peak(supplies, peak_figure(sub_peak[kind], sub_ramp, rule), nominal, rule)
    return fitted


def build(manifest, arrays, rule=PEAK_RULE):
    """The model's arrays of one cell's store (which must hold every supply in manifest['supplies_v']),
    its peaks following the named rule of PEAK_RULES."""
    from threadpoolctl import threadpool_limits

    # One BLAS thread: threaded decompositions of these small matrices ran about 30 times slower here.
    with threadpool_limits(limits=1):
        return _build(manifest, arrays, rule)


def held(arrays, name, sub, supplies, nominal, cell):
    """A stored table at the nominal supply on the whole grid and at every supply on the sub-grid; a
    point that the store lacks is an error that names it."""
    values = np.asarray(arrays[name], float)
    index = store.supply_index(supplies, nominal)
    slews, loads = sub
    checks = ((values[index], f"{nominal:g} V"),)
    checks += ((values[np.ix_(range(len(supplies)), slews, loads)], "the sub-grid"),)
    for part, where in checks:
        bad = np.argwhere(~np.isfinite(part))
        if len(bad):
            raise RunError(f"the store of {cell} lacks {name} at {where} (point {tuple(int(i) for i in bad[0])}): "
                           f"run 'ucell-droop simulate' and 'measure'")
    return values


def _build(manifest, arrays, rule):
    if rule not in PEAK_RULES:
        raise RunError(f"no peak rule {rule!r}; the rules are {', '.join(PEAK_RULES)}")
    supplies = np.asarray(arrays["supply_v"], float)
    for vdd in manifest["supplies_v"]:
        store.supply_index(supplies, vdd)
    if len(supplies) <= DEGREE:
        raise RunError(f"{len(supplies)} supplies can't carry a fit of degree {DEGREE}")
    nominal = float(manifest["vdd"])
    index = store.supply_index(supplies, nominal)
    slews, loads = np.asarray(arrays["slew_ps"], float), np.asarray(arrays["load_ff"], float)
    model = {"supply_v": supplies, "slew_ps": slews, "load_ff": loads,
             "sub_slews": np.array(sub_slews(len(slews))), "sub_loads": np.array(sub_loads(len(loads))),
             "peak_rule": np.array(rule)}
    for pattern_key, output in _events(manifest):
        sub = (model["sub_slews"], model["sub_loads"] if output else np.array([0]))
        for edge in EDGES:
            for quantity in QUANTITIES:
                if not output and quantity in ("delay_ps", "slew_ps"):
                    continue
                key = store.table_key(pattern_key, output, edge, quantity)
                if key not in arrays:
                    raise store.lacking(arrays, key, f"the store of {manifest['cell']}")
                values = held(arrays, key, sub, supplies, nominal, manifest["cell"])
                model[key] = values[index]
                model[f"{key}|change"] = fit_change(supplies, values[np.ix_(range(len(supplies)), *sub)], nominal)
            spans = held(arrays, store.table_key(pattern_key, output, edge, "span_ps"), sub, supplies, nominal,
                         manifest["cell"])
            for current in SUPPLY_CURRENTS:
                key = store.table_key(pattern_key, output, edge, current)
                values = held(arrays, key, sub, supplies, nominal, manifest["cell"])
                for part, fitted in _waveforms(values, spans, supplies, nominal, sub, PEAK_RULES[rule]).items():
                    model[f"{key}|{part}"] = fitted
    model["manifest"] = np.array(json.dumps(manifest))
    return model


def _events(manifest):
    """(pattern, timed output) of every pattern's outputs, every quiet transition and every open run of a
    pattern that switches two outputs; '' when no output is loaded."""
    pairs = [(pattern["key"], output) for pattern in manifest["patterns"] for output in pattern["outputs"]]
    return pairs + [(pattern["key"], "") for pattern in manifest["quiet"]] + [(key, "") for key in manifest["open"]]


def combine(parts):
    """The sum of binned waveforms, each (edges, mean currents, weight), on bins that hold every edge."""
    edges = np.concatenate([part[0] for part in parts])
    edges.sort()
    edges = edges[np.concatenate(([True], edges[1:] != edges[:-1]))]
    total = None
    for part_edges, current, weight in parts:
        binned = rebin(part_edges, current, edges)
        binned = binned if weight == 1.0 else weight * binned
        total = binned if total is None else total + binned
    return edges, total


def both_loaded(first, second, both_open):
    """The supply currents and charges of a pattern that switches two outputs, each at its own load: the
    two runs with one output loaded and the other open, less the run with both open, which they both
    hold (second review case 2). Delay and slew belong to each output's own run and are left out."""
    currents = {supply: combine([(getattr(event, f"{supply}_edges_ps"), getattr(event, f"i_{supply}_ua"), weight)
                                 for event, weight in ((first, 1.0), (second, 1.0), (both_open, -1.0))])
                for supply in ("vpwr", "vgnd")}
    return Event(float("nan"), float("nan"), first.q_vpwr_fc + second.q_vpwr_fc - both_open.q_vpwr_fc,
                 first.q_vgnd_fc + second.q_vgnd_fc - both_open.q_vgnd_fc, *currents["vpwr"], *currents["vgnd"])


def write(cell_name, corner_name, build_folder=None):
    """Fit the model of one cell from its characterisation and write build/model/CORNER/CELL.npz."""
    manifest, arrays = store.load_char(cell_name, corner_name, build_folder)
    model = build(manifest, arrays)
    path = model_path(cell_name, corner_name, build_folder)

    def save(temporary):
        with open(temporary, "wb") as handle:
            np.savez_compressed(handle, **model)

    store.write_atomic(path, save)
    return path


class Model:
    """A cell's model at any input slew, load and supply inside its grid."""

    def __init__(self, arrays):
        self.arrays = arrays
        self.manifest = json.loads(str(arrays["manifest"]))
        self.supplies = np.asarray(arrays["supply_v"], float)
        self.slews = np.asarray(arrays["slew_ps"], float)
        self.loads = np.asarray(arrays["load_ff"], float)
        self.nominal = float(self.manifest["vdd"])
        self.sub_slews = self.slews[np.asarray(arrays["sub_slews"], int)]
        self.sub_loads = self.loads[np.asarray(arrays["sub_loads"], int)]
        self.rule = str(arrays["peak_rule"]) if "peak_rule" in arrays else ""
        if self.rule not in PEAK_RULES:
            raise RunError(f"the model of {self.manifest['cell']} has no known peak rule: run 'ucell-droop model'")
        self.log_loads, self.log_sub_loads = np.log(self.loads), np.log(self.sub_loads)
        for pattern_key, output in _events(self.manifest):
            for edge in EDGES:
                for name in self._names(pattern_key, output, edge):
                    if name not in arrays:
                        raise RunError(f"the model of {self.manifest['cell']} has no {name}")

    @staticmethod
    def _names(pattern_key, output, edge):
        names = [store.table_key(pattern_key, output, edge, quantity) + part for quantity in QUANTITIES
                 for part in ("", "|change") if output or quantity not in ("delay_ps", "slew_ps")]
        for current in SUPPLY_CURRENTS:
            key = store.table_key(pattern_key, output, edge, current)
            names += [f"{key}|{part}" for part in ("mean", "components", "weights", "shape_change", "draw",
                                                   "draw|change", "return", "return|change", "centre", "centre|change")]
        return names

    @classmethod
    def load(cls, cell_name, corner_name, build=None):
        path = model_path(cell_name, corner_name, build)
        if not path.is_file():
            raise RunError(f"no model of {cell_name} at {corner_name} in {path.parent}: run 'ucell-droop model'")
        arrays = store.load_arrays(path)
        try:
            return cls(arrays)
        except RunError as error:
            raise store.unreadable(path, error) from None
        except (KeyError, ValueError, TypeError) as error:
            raise store.unreadable(path, f"{type(error).__name__}: {error}") from None

    def _point(self, slew_ps, load_ff, vdd):
        """A query placed on every axis of the model; a quiet transition (load_ff None) sits on the first
        load."""
        slews = _place(self.slews, slew_ps, "input slew (ps)")
        sub_slews = _place(self.sub_slews, slew_ps, "input slew (ps)")
        powers = [float(vdd - self.nominal) ** power for power in range(1, DEGREE + 1)]
        if load_ff is None:
            return Point(float(slew_ps), powers, slews, sub_slews, *((0, 0, 0.0),) * 4)
        loads = _place(self.loads, load_ff, "load (fF)")
        sub_loads = _place(self.sub_loads, load_ff, "load (fF)")
        if not PEAK_RULES[self.rule].log_load:
            return Point(float(slew_ps), powers, slews, sub_slews, loads, sub_loads, loads, sub_loads)
        load = np.log(load_ff)
        return Point(float(slew_ps), powers, slews, sub_slews, loads, sub_loads,
                     _place(self.log_loads, load, "load (fF)"), _place(self.log_sub_loads, load, "load (fF)"))

    def _value_at(self, name, point):
        """A quantity at a placed query: its nominal table on the whole grid, corrected by its change on the
        sub-grid. A table that holds a pair of figures at each grid point (a span) gives the pair."""
        table, coefficients = self.arrays[name], self.arrays[f"{name}|change"]
        if table.ndim > 2:
            return tuple(self._figure_at(table[..., index], coefficients[..., index], point)
                         for index in range(table.shape[-1]))
        return self._figure_at(table, coefficients, point)

    def _figure_at(self, table, coefficients, point):
        nominal = _blend(*_corners(table, point.slews, point.loads))
        fits, rows, columns = _corners(coefficients, point.sub_slews, point.sub_loads)
        return nominal + _weighted(point.powers, [_blend(fit, rows, columns) for fit in fits])

    def _peak_at(self, name, kind, point):
        """A waveform's peak draw or return in uA: its figure's nominal table on the whole grid and its
        change on the sub-grid, each a shape-preserving cubic along slew and a line along load, taken
        back through the model's peak rule."""
        rule = PEAK_RULES[self.rule]
        nominal = _along_slew(self.arrays[f"{name}|{kind}"][None], self.slews, point.slews[0], point.peak_loads,
                              point.slew_ps)
        change = _along_slew(self.arrays[f"{name}|{kind}|change"], self.sub_slews, point.sub_slews[0],
                             point.peak_sub_loads, point.slew_ps, point.powers)
        figure = nominal * (1.0 + change) if rule.supply == "ratio" else nominal + change
        return max(figure / (ramp_ps(point.slew_ps) if rule.times_ramp else 1.0), 0.0)

    def _shape_at(self, name, point):
        """A unit-peak waveform: each neighbouring slew's nominal basis rebuilt at the load and blended,
        then corrected by the shape's change on the sub-grid."""
        low, high, fraction = point.slews
        j0, j1, v = point.loads
        weights, means, components = (self.arrays[f"{name}|{part}"] for part in ("weights", "mean", "components"))
        shape = None
        for index, share in ((low, 1.0 - fraction), (high, fraction)):
            column = (1 - v) * weights[index, j0] + v * weights[index, j1]
            rebuilt = share * (means[index] + column @ components[index])
            shape = rebuilt if shape is None else shape + rebuilt

        # take the change at the four sub-grid points around the point alone, in one weighted sum
        (i0, i1, u), (j0, j1, v) = point.sub_slews, point.sub_loads
        corners = self.arrays[f"{name}|shape_change"][:, i0:i1 + 1, j0:j1 + 1]
        shares = [power * row * column for power in point.powers for row in (1 - u, u)[:i1 - i0 + 1]
                  for column in (1 - v, v)[:j1 - j0 + 1]]
        return shape + np.dot(shares, corners.reshape(len(shares), -1))

    def predict_loads(self, pattern_key, edge, slew_ps, loads, vdd):
        """One input edge of a pattern with each switching output at its load ({output: fF}, an output
        left out is open): each timed output's own event, and the pattern's supply event."""
        if len(loads) > 1 and (len(loads) != 2 or pattern_key not in self.manifest["open"]):
            raise RunError(f"the model of {self.manifest['cell']} has no open run of pattern {pattern_key}, which "
                           f"{len(loads)} loaded outputs would need")
        events = {output: self.predict(pattern_key, output, edge, slew_ps, load, vdd) for output, load in loads.items()}
        if len(events) == 1:
            return events, next(iter(events.values()))
        first, second = events.values()
        return events, both_loaded(first, second, self.predict(pattern_key, "", edge, slew_ps, None, vdd))

    def predict(self, pattern_key, output, edge, slew_ps, load_ff, vdd):
        """One input edge of a pattern; a quiet transition has output '' and load_ff None."""
        if bool(output) != (load_ff is not None):
            raise RunError("a timed output needs a load, and a quiet transition takes none")
        key = self._key(pattern_key, output, edge, vdd)

        # figures, then the bins that the waveforms were kept in
        point = self._point(slew_ps, load_ff, vdd)
        figures = {quantity: float(self._value_at(key(quantity), point))
                   for quantity in ("delay_ps", "slew_ps", "q_vpwr_fc", "q_vgnd_fc") if output or quantity[0] == "q"}
        first, last = self._value_at(key("span_ps"), point)
        bins = self.arrays[key("i_vpwr_ua") + "|mean"].shape[-1]

        # rebuild each supply's waveform in its own bins, at its modelled peak and charge
        currents = {}
        for current, quantity in SUPPLY_CURRENTS.items():
            name = key(current)
            centre = min(max(float(self._value_at(f"{name}|centre", point)), first), last)
            edges = landmark_edges(first, centre, last, bins)
            shape = self._shape_at(name, point)

            # The rebuilt shape is brought to the modelled peaks, measured as the store's were, so that
            # they are the model's and not what the truncated basis happens to leave.
            draw, back = (self._peak_at(name, kind, point) for kind in PEAKS)
            shape = to_peaks(edges, shape, draw, back)
            currents[current] = (edges, correct_charge(edges, shape, figures[quantity], draw, back))
        return Event(figures.get("delay_ps", float("nan")), figures.get("slew_ps", float("nan")),
                     figures["q_vpwr_fc"], figures["q_vgnd_fc"], *currents["i_vpwr_ua"], *currents["i_vgnd_ua"])

    def timing(self, pattern_key, output, edge, slew_ps, load_ff, vdd):
        """A timed output's delay and output slew in ps, exactly as predict gives them, without its waveforms."""
        if not output or load_ff is None:
            raise RunError("only a timed output with a load has a delay")
        key = self._key(pattern_key, output, edge, vdd)
        point = self._point(slew_ps, load_ff, vdd)
        return float(self._value_at(key("delay_ps"), point)), float(self._value_at(key("slew_ps"), point))

    def _key(self, pattern_key, output, edge, vdd):
        """The table key of a query, at a supply inside the sweep and of an output that the model holds."""
        if not self.supplies[0] <= vdd <= self.supplies[-1]:
            raise OutsideGrid(f"supply (V) {vdd:g} is outside the grid ({self.supplies[0]:g} to {self.supplies[-1]:g})")
        key = partial(store.table_key, pattern_key, output, edge)
        if key("span_ps") not in self.arrays:
            raise RunError(f"the model of {self.manifest['cell']} has no pattern {pattern_key} output '{output}'")
        return key
