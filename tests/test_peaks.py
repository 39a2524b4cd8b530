"""Peak draw and peak return over the rail's 1 ps step, the waveform time base, and the model's peaks"""

import numpy as np
import pytest

from ucell_droop import measure, model, unseen
from ucell_droop.errors import RunError
from ucell_droop.store import table_key as key


def triangle(time, start, width, height):
    """A triangular spike from start, width wide and height high."""
    middle = start + width / 2.0
    return np.clip(height * (1.0 - np.abs(time - middle) / (width / 2.0)), 0.0, None)


def binned_spike(edges, start, width, height):
    """A triangle's mean in each bin, from a fine running charge."""
    time = np.linspace(edges[0], edges[-1], 400001)
    return measure.binned(time, triangle(time, start, width, height), edges)


# the peak figures


@pytest.mark.parametrize("offset", [0.0, 0.013, 0.37, 0.5, 0.91])
def test_two_ps_triangle_peaks_at_its_middle_ps_mean_wherever_its_bins_fall(offset):
    edges = np.arange(-20.0, 20.0, 0.02) + offset
    current = binned_spike(edges, -1.0 + 0.3 * offset, 2.0, 100.0)
    draw, back = measure.peaks(edges, current)
    print(f"offset {offset} ps: draw {draw:.3f} uA")
    assert draw == pytest.approx(75.0, rel=2e-3)
    assert back == 0.0


@pytest.mark.parametrize("order", [(60.0, 90.0), (90.0, 60.0)])
def test_two_unequal_spikes_give_the_larger_in_either_order(order):
    edges = np.arange(0.0, 100.0, 0.05)
    current = binned_spike(edges, 20.0, 2.0, order[0]) + binned_spike(edges, 60.0, 2.0, order[1])
    assert measure.peaks(edges, current)[0] == pytest.approx(0.75 * 90.0, rel=2e-3)
    assert measure.peaks(edges, -current)[1] == pytest.approx(0.75 * 90.0, rel=2e-3)


def test_return_larger_than_the_draw_leaves_the_draw_and_its_allowance_alone():
    edges = np.arange(0.0, 200.0, 0.05)
    draw_only = binned_spike(edges, 100.0, 10.0, 40.0)
    with_return = draw_only - binned_spike(edges, 20.0, 2.0, 300.0)
    assert measure.peaks(edges, with_return)[0] == pytest.approx(measure.peaks(edges, draw_only)[0], rel=1e-9)
    assert measure.peaks(edges, with_return)[1] == pytest.approx(225.0, rel=2e-3)

    # the model misses the draw by 4 uA either way; its allowance is 10% of the edge's largest draw
    for current in (draw_only, with_return):
        direct = measure.peaks(edges, current)
        found = {"vpwr": ((direct[0] + 4.0, direct[1]), direct), "vgnd": ((0.0, 0.0), (0.0, 0.0))}
        vpwr_draw = next(value for name, (value, _) in unseen.peak_errors(found, "here")
                         if name == "peak_draw_error_pct")
        print(f"draw error {vpwr_draw:.2f}% with return {direct[1]:.1f} uA")
        assert vpwr_draw == pytest.approx(100.0 * 4.0 / direct[0], rel=1e-9)


def test_draw_and_return_are_judged_against_the_largest_of_their_own_kind():
    # VPWR draws 100 and returns 20, VGND draws 50 and returns 40; each model figure misses by 5
    found = {"vpwr": ((105.0, 25.0), (100.0, 20.0)), "vgnd": ((45.0, 35.0), (50.0, 40.0))}
    errors = {}
    for name, (value, where) in unseen.peak_errors(found, "here"):
        errors.setdefault(name, []).append(value)
    assert errors["peak_draw_error_pct"] == pytest.approx([5.0, 5.0])
    assert errors["peak_return_error_pct"] == pytest.approx([12.5, 12.5])
    assert max(errors["peak_own_error_pct"]) == pytest.approx(25.0)


def test_zero_largest_return_counts_any_modelled_return_whole():
    found = {"vpwr": ((10.0, 0.5), (10.0, 0.0)), "vgnd": ((5.0, 0.0), (5.0, 0.0))}
    values = [value for name, (value, _) in unseen.peak_errors(found, "here") if name == "peak_return_error_pct"]
    assert values == [100.0, 0.0]


def test_waveform_shorter_than_the_window_fails_naming_it():
    edges = np.linspace(0.0, 0.9, 10)
    with pytest.raises(RunError, match="VPWR at here spans 0.9 ps, less than the 1 ps window"):
        measure.peaks(edges, np.ones(9), "VPWR at here")


def test_waveform_with_a_nan_fails_naming_it():
    edges = np.linspace(0.0, 10.0, 11)
    current = np.ones(10)
    current[4] = np.nan
    with pytest.raises(RunError, match="VGND at there holds a value that is not a number"):
        measure.peaks(edges, current, "VGND at there")


def test_garbled_bins_fail():
    with pytest.raises(RunError, match="bin edges"):
        measure.peaks(np.linspace(0.0, 10.0, 5), np.ones(5), "VPWR")
    with pytest.raises(RunError, match="bin edges"):
        measure.peaks(np.array([0.0, 5.0, 4.0, 10.0]), np.ones(3), "VPWR")


def test_window_means_of_rows_equal_each_waveform_alone():
    # a draw and a return on bins of 0.25 ps, whose edges lie exactly a window apart, and then wider bins
    edges = np.concatenate([np.linspace(-5.0, 5.0, 41), 5.0 + np.cumsum(np.geomspace(0.1, 20.0, 40))])
    draw = binned_spike(edges, 1.0, 3.0, 60.0)
    rows = np.stack([draw, -0.5 * draw[::-1]])
    starts, means = measure.window_means(edges, rows)
    for row, found in zip(rows, means):
        alone = measure.window_means(edges, row)
        assert np.array_equal(alone[0], starts) and np.array_equal(alone[1], found)
    assert len(np.unique(starts)) == len(starts)
    print(f"{len(starts)} starts, peaks {means[0].max():.3f} and {-means[1].min():.3f} uA")


# the time base


def test_spike_after_the_ramp_keeps_its_peak_on_a_two_ns_span():
    # a 10 ps ramp, then 2 ns; a 4 ps triangle 3 ps after the ramp's end
    first, last = -5.0, 1995.0
    edges = measure.bin_edges(first, last)
    time = np.linspace(first, last, 4000001)
    current = triangle(time, 5.0 + 3.0, 4.0, 100.0) + 2.0 * np.exp(-((time - 600.0) / 200.0) ** 2)
    bins = measure.binned(time, current, edges)
    draw = measure.peaks(edges, bins)[0]
    print(f"1 ps peak on {len(bins)} bins: {draw:.2f} uA of 87.5; widths {np.diff(edges)[128]:.3f} "
          f"to {np.diff(edges)[-1]:.2f} ps")
    assert len(bins) == measure.SAMPLES
    assert draw == pytest.approx(87.5, rel=0.02)

    # every bin keeps its charge
    running = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2.0)])
    assert bins * np.diff(edges) == pytest.approx(np.diff(np.interp(edges, time, running)), rel=1e-9, abs=1e-9)


def test_even_spans_would_lose_that_spike():
    # the same spike on even bins after the ramp, as the time base was before: a 15.6 ps bin reads it low
    first, last = -5.0, 1995.0
    even = np.concatenate([np.linspace(first, -first, 129), np.linspace(-first, last, 129)[1:]])
    time = np.linspace(first, last, 4000001)
    bins = measure.binned(time, triangle(time, 8.0, 4.0, 100.0), even)
    assert measure.peaks(even, bins)[0] < 0.5 * 87.5


def test_time_base_halves_over_the_ramp_and_grows_after_it():
    edges = measure.bin_edges(-10.0, 3000.0)
    widths = np.diff(edges)
    assert len(edges) == measure.SAMPLES + 1
    assert edges[0] == -10.0 and edges[128] == pytest.approx(10.0) and edges[-1] == pytest.approx(3000.0)
    assert widths[:128] == pytest.approx(np.full(128, 20.0 / 128))
    assert widths[128] == pytest.approx(20.0 / 128, rel=1e-6)
    assert np.all(np.diff(widths[128:]) > 0)

    # a short span after the ramp takes even bins no wider than the ramp's
    short = np.diff(measure.bin_edges(-10.0, 12.0))
    assert short[128:] == pytest.approx(np.full(128, 2.0 / 128))


def test_time_base_without_a_ramp_fails():
    with pytest.raises(RunError, match="no ramp"):
        measure.bin_edges(0.0, 100.0)
    with pytest.raises(RunError, match="nothing after it"):
        measure.bin_edges(-10.0, 10.0)


# the model's peaks along load

SUPPLIES = np.array([1.5, 1.6, 1.7, 1.8, 1.9])
SLEWS = np.array([10.0, 40.0, 160.0])
LOADS = np.array([1.0, 4.0, 16.0])


def gaussian(time, middle, sigma, height):
    return height * np.exp(-0.5 * ((time - middle) / sigma) ** 2)


def two_lobe_store(moving_height):
    """VPWR draws a 4 ps triangle of 100 uA 3 ps after the ramp's end, fixed in time at every load, and a
    Gaussian lobe (sigma 5 ps) at 30 + 20 ps per fF whose height moving_height(load) gives; VGND draws one
    Gaussian. Nothing depends on supply."""
    shape = (len(SUPPLIES), len(SLEWS), len(LOADS))
    arrays = {"supply_v": SUPPLIES, "slew_ps": SLEWS, "load_ff": LOADS}
    for edge in ("rise", "fall"):
        spans = np.zeros(shape + (2,))
        spans[..., 0] = -SLEWS[None, :, None] / 1.2
        spans[..., 1] = 200.0 + 30.0 * LOADS[None, None, :]
        vpwr, vgnd = np.zeros(shape + (measure.SAMPLES,)), np.zeros(shape + (measure.SAMPLES,))
        for index in np.ndindex(shape):
            edges = measure.bin_edges(*spans[index])
            time = np.linspace(edges[0], edges[-1], 200001)
            ramp_end = -spans[index][0]
            load = LOADS[index[2]]
            current = triangle(time, ramp_end + 3.0, 4.0, 100.0) + gaussian(time, 30.0 + 20.0 * load, 5.0,
                                                                            moving_height(load))
            vpwr[index] = measure.binned(time, current, edges)
            vgnd[index] = measure.binned(time, gaussian(time, 40.0, 10.0, 50.0), edges)
        for name, values in (("i_vpwr_ua", vpwr), ("i_vgnd_ua", vgnd)):
            arrays[key("A", "Y", edge, name)] = values
        arrays[key("A", "Y", edge, "span_ps")] = spans
        for supply, values in (("q_vpwr_fc", vpwr), ("q_vgnd_fc", vgnd)):
            widths = np.diff(np.array([measure.bin_edges(*spans[index]) for index in np.ndindex(shape)]), axis=-1)
            charges = np.sum(values.reshape(-1, measure.SAMPLES) * widths, axis=-1) / 1000.0
            arrays[key("A", "Y", edge, supply)] = charges.reshape(shape)
        arrays[key("A", "Y", edge, "delay_ps")] = np.broadcast_to(10.0 + LOADS, shape).copy()
        arrays[key("A", "Y", edge, "slew_ps")] = np.broadcast_to(20.0 + LOADS, shape).copy()
    manifest = {"cell": "clkinv_8", "vdd": 1.8, "supplies_v": list(SUPPLIES),
                "patterns": [{"key": "A", "pin": "A", "sides": {}, "outputs": {"Y": -1}}], "quiet": [], "open": []}
    return manifest, arrays


def gaussian_ps_mean(height, sigma=5.0):
    """The mean of a Gaussian over 1 ps about its top."""
    from math import erf, sqrt
    return height * sigma * sqrt(2.0 * np.pi) * erf(0.5 / (sigma * sqrt(2.0))) / 1.0


@pytest.mark.parametrize("case", ["fixed lobe larger", "moving lobe larger"])
def test_model_peak_at_a_load_middle_follows_each_lobe_in_its_own_time(case):
    heights = {"fixed lobe larger": lambda load: 60.0, "moving lobe larger": lambda load: 220.0 - 20.0 * load}[case]
    manifest, arrays = two_lobe_store(heights)
    fitted = model.Model(model.build(manifest, arrays))
    event = fitted.predict("A", "Y", "rise", 40.0, 2.5, 1.8)
    draw = measure.peaks(event.vpwr_edges_ps, event.i_vpwr_ua)[0]

    # Work it out apart from the model: the larger lobe's 1 ps mean at loads 1 and 4 fF, on a line
    # in the load's logarithm at 2.5 fF, which lies ln 2.5 / ln 4 = 0.661 of the way (a line in the
    # load itself gives 0.5).
    if case == "fixed lobe larger":
        expected = 0.875 * 100.0
    else:
        share = np.log(2.5) / np.log(4.0)
        expected = (1.0 - share) * gaussian_ps_mean(heights(1.0)) + share * gaussian_ps_mean(heights(4.0))
    print(f"{case}: model draw {draw:.2f} uA, worked out {expected:.2f} uA")
    assert draw == pytest.approx(expected, rel=0.01)


# the charge correction keeps both peaks


def test_charge_correction_moves_neither_peak():
    # a return spike of 100 uA and a draw lobe of 10 uA whose charge is short by 2 fC
    edges = np.concatenate([np.linspace(-5.0, 5.0, 129), 5.0 + np.cumsum(np.geomspace(0.08, 40.0, 128))])
    current = binned_spike(edges, -1.0, 2.0, -100.0) + binned_spike(edges, 40.0, 200.0, 10.0)
    draw, back = measure.peaks(edges, current)
    wanted = model.charge(edges, current) + 2.0
    for bounded in (True, False):
        corrected = model.correct_charge(edges, current, wanted, draw, back) if bounded else \
            model.correct_charge(edges, current, wanted)
        assert model.charge(edges, corrected) == pytest.approx(wanted, rel=1e-9)
        print(f"bounded {bounded}: peaks {measure.peaks(edges, corrected)} against {draw:.2f}, {back:.2f}")
    bounded = model.correct_charge(edges, current, wanted, draw, back)
    assert measure.peaks(edges, bounded) == pytest.approx((draw, back), rel=1e-6)


def test_charge_correction_past_the_bins_capacity_spreads_the_rest_evenly():
    edges = np.linspace(0.0, 100.0, 101)
    current = np.where(np.arange(100) == 50, 10.0, 0.0) + np.where(np.arange(100) == 51, 5.0, 0.0)
    corrected = model.correct_charge(edges, current, 50.0, 10.0, 0.0)
    assert model.charge(edges, corrected) == pytest.approx(50.0, rel=1e-9)


def test_own_error_leaves_out_peaks_under_one_microampere():
    # VGND returns 0.9 uA and the model gives 1.9 uA: judged against the edge's largest return alone
    found = {"vpwr": ((100.0, 0.0), (100.0, 0.0)), "vgnd": ((0.0, 1.9), (0.0, 0.9))}
    own = [value for name, (value, _) in unseen.peak_errors(found, "here") if name == "peak_own_error_pct"]
    assert own == [0.0]
    returns = [value for name, (value, _) in unseen.peak_errors(found, "here") if name == "peak_return_error_pct"]
    assert returns == pytest.approx([0.0, 100.0 / 0.9])

    # at 1.1 uA it is judged against itself too
    found["vgnd"] = ((0.0, 2.1), (0.0, 1.1))
    own = [value for name, (value, _) in unseen.peak_errors(found, "here") if name == "peak_own_error_pct"]
    assert own == pytest.approx([0.0, 100.0 / 1.1])


def test_peak_along_load_is_a_line_in_its_logarithm_off_the_grid():
    # a table linear in slew and in the load's logarithm, with four corners that all differ: the model's
    # axes give it back exactly off the grid in both axes and in the last interval of each
    slews, loads = [5.0, 12.0, 40.0, 100.0], [1.0, 4.0, 20.0]

    def exact(slew, load):
        return 3.0 + 2.0 * slew + 5.0 * np.log(load) + 0.1 * slew * np.log(load)

    table = np.array([[exact(x, y) for y in loads] for x in slews])
    for slew, load in ((8.0, 2.5), (70.0, 12.0), (99.0, 19.0), (5.0, 1.0), (100.0, 20.0)):
        found = model.monotone_along_slew(table, slews, np.log(loads), slew, np.log(load))
        assert found == pytest.approx(exact(slew, load))
    assert model.PEAK_RULES[model.PEAK_RULE].log_load
