"""Supply fit, interpolation, waveform model and charge correction"""

import numpy as np
import pytest

from ucell_droop import measure, model
from ucell_droop.errors import RunError
from ucell_droop.store import table_key as key

SUPPLIES = np.array([1.5, 1.6, 1.7, 1.8, 1.9])
SLEWS = np.array([10.0, 40.0, 160.0])
LOADS = np.array([1.0, 4.0, 16.0, 64.0])
BINS = measure.SAMPLES

# every grid corner differs, and the supply dependence is a quadratic
CORNERS = np.array([[3.0, 7.0, 11.0, 19.0], [5.0, 2.0, 13.0, 23.0], [17.0, 29.0, 31.0, 37.0]])


def supply_change(vdd):
    """A change along supply, zero at 1.8 V and quadratic."""
    return 0.8 * (1.8 - vdd) + 2.5 * (1.8 - vdd) ** 2


def delta(slew, load):
    """How much a delay moves for each unit of supply_change: smooth, bilinear in slew and load."""
    return 2.0 + 0.05 * slew + 0.1 * load + 0.001 * slew * load


def supply_factor(vdd):
    return 1.0 + supply_change(vdd)


def pulse(edges, charge_fc, centre, width):
    """A binned Gaussian pulse of a given charge."""
    centres = (edges[1:] + edges[:-1]) / 2.0
    shape = np.exp(-0.5 * ((centres - centre) / width) ** 2)
    return shape * charge_fc * 1000.0 / np.sum(shape * np.diff(edges))


def synthetic_store():
    """A one-pattern inverter store with tables of known form and Gaussian supply pulses."""
    shape = (len(SUPPLIES), len(SLEWS), len(LOADS))
    arrays = {"supply_v": SUPPLIES, "slew_ps": SLEWS, "load_ff": LOADS}
    factor = supply_factor(SUPPLIES)[:, None, None]
    change = supply_change(SUPPLIES)[:, None, None] * delta(SLEWS[:, None], LOADS[None, :])[None]
    for edge, offset in (("rise", 0.0), ("fall", 1.0)):
        arrays[key("A", "Y", edge, "delay_ps")] = (CORNERS + offset)[None] + change
        arrays[key("A", "Y", edge, "slew_ps")] = (2.0 * CORNERS + offset)[None] + 2.0 * change
        arrays[key("A", "Y", edge, "q_vpwr_fc")] = np.broadcast_to(0.5 * LOADS[None, None] * factor, shape).copy()
        arrays[key("A", "Y", edge, "q_vgnd_fc")] = np.broadcast_to(0.2 + 0.01 * SLEWS[None, :, None] * factor, shape).copy()
        spans = np.zeros(shape + (2,))
        spans[..., 0] = -SLEWS[None, :, None] / 1.2
        spans[..., 1] = SLEWS[None, :, None] / 1.2 + 100.0 + 10.0 * LOADS[None, None, :]
        currents = {"i_vpwr_ua": np.zeros(shape + (BINS,)), "i_vgnd_ua": np.zeros(shape + (BINS,))}
        for index in np.ndindex(shape):
            edges = measure.bin_edges(*spans[index])
            width = 5.0 + 0.2 * SLEWS[index[1]] + LOADS[index[2]]
            currents["i_vpwr_ua"][index] = pulse(edges, arrays[key("A", "Y", edge, "q_vpwr_fc")][index], 20.0, width)
            currents["i_vgnd_ua"][index] = pulse(edges, arrays[key("A", "Y", edge, "q_vgnd_fc")][index], 10.0, width)
        for name, values in currents.items():
            arrays[key("A", "Y", edge, name)] = values
        arrays[key("A", "Y", edge, "span_ps")] = spans
    manifest = {"cell": "clkinv_8", "vdd": 1.8, "supplies_v": list(SUPPLIES),
                "patterns": [{"key": "A", "pin": "A", "sides": {}, "outputs": {"Y": -1}}], "quiet": [], "open": []}
    return manifest, arrays


@pytest.fixture(scope="module")
def fitted():
    manifest, arrays = synthetic_store()
    return model.Model(model.build(manifest, arrays))


def bilinear_by_hand(slew, load):
    """The grid corners' bilinear value, written out apart from the model's code."""
    i = int(np.searchsorted(SLEWS, slew)) - 1
    j = int(np.searchsorted(LOADS, load)) - 1
    t = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    u = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - t) * (1 - u) * CORNERS[i, j] + t * (1 - u) * CORNERS[i + 1, j]
            + (1 - t) * u * CORNERS[i, j + 1] + t * u * CORNERS[i + 1, j + 1])


# supply fit


def test_supply_fit_recovers_a_quadratic_change_exactly():
    values = np.array([CORNERS + supply_change(vdd) * delta(SLEWS[:, None], LOADS[None, :]) for vdd in SUPPLIES])
    coefficients = model.fit_change(SUPPLIES, values, 1.8)
    for vdd in (1.53, 1.64, 1.8, 1.87):
        assert model.change_at(coefficients, vdd, 1.8) == pytest.approx(
            supply_change(vdd) * delta(SLEWS[:, None], LOADS[None, :]), rel=1e-10, abs=1e-12)


def test_supply_fit_refuses_a_missing_value():
    values = np.array([supply_factor(vdd) * CORNERS for vdd in SUPPLIES])
    values[2, 1, 1] = np.nan
    with pytest.raises(RunError, match="not finite"):
        model.fit_change(SUPPLIES, values, 1.8)


@pytest.mark.parametrize("count, stride, kept", [(11, 3, [0, 3, 6, 9, 10]), (13, 3, [0, 3, 6, 9, 12]),
                                                 (16, 3, [0, 3, 6, 9, 12, 15]), (2, 3, [0, 1]),
                                                 (11, 2, [0, 2, 4, 6, 8, 10]), (16, 2, [0, 2, 4, 6, 8, 10, 12, 14, 15]),
                                                 (2, 2, [0, 1]), (4, 1, [0, 1, 2, 3])])
def test_sub_grid_keeps_both_ends_and_every_stride(count, stride, kept):
    assert model.subgrid(count, stride) == kept


def test_sub_grid_keeps_every_slew_and_every_second_load():
    assert model.sub_slews(13) == list(range(13))
    assert model.sub_loads(16) == [0, 2, 4, 6, 8, 10, 12, 14, 15]


# the sub-grid holds every slew and the loads 1, 16 and 64 fF; 4 fF lies between them
@pytest.mark.parametrize("slew, load, vdd", [(25.0, 2.5, 1.55), (150.0, 2.5, 1.64), (25.0, 60.0, 1.73),
                                             (130.0, 50.0, 1.88), (40.0, 4.0, 1.52), (55.0, 16.0, 1.61)])
def test_off_grid_in_every_axis_and_last_interval(fitted, slew, load, vdd):
    event = fitted.predict("A", "Y", "rise", slew, load, vdd)
    expected = bilinear_by_hand(slew, load) + supply_change(vdd) * delta(slew, load)
    print(f"{slew} ps, {load} fF, {vdd} V: model {event.delay_ps:.6f} ps, written out {expected:.6f} ps")
    assert event.delay_ps == pytest.approx(expected, rel=1e-9)
    assert event.slew_ps == pytest.approx(2.0 * bilinear_by_hand(slew, load) + 2.0 * supply_change(vdd) * delta(slew, load),
                                          rel=1e-9)
    assert event.q_vpwr_fc == pytest.approx(0.5 * load * supply_factor(vdd), rel=1e-9)


@pytest.mark.parametrize("slew, load, vdd, axis", [(9.99, 2.0, 1.7, "input slew"), (160.01, 2.0, 1.7, "input slew"),
                                                   (20.0, 0.99, 1.7, "load"), (20.0, 64.01, 1.7, "load"),
                                                   (20.0, 2.0, 1.499, "supply"), (20.0, 2.0, 1.901, "supply")])
def test_query_just_past_each_end_fails(fitted, slew, load, vdd, axis):
    with pytest.raises(model.OutsideGrid, match=axis):
        fitted.predict("A", "Y", "rise", slew, load, vdd)
    fitted.predict("A", "Y", "rise", min(max(slew, 10.0), 160.0), min(max(load, 1.0), 64.0), min(max(vdd, 1.5), 1.9))


def test_quiet_and_timed_queries_are_told_apart(fitted):
    with pytest.raises(RunError, match="needs a load"):
        fitted.predict("A", "Y", "rise", 20.0, None, 1.7)
    with pytest.raises(RunError, match="no pattern"):
        fitted.predict("B", "Y", "rise", 20.0, 2.0, 1.7)


# waveforms


def test_waveforms_at_grid_points_keep_peak_and_charge(fitted):
    # every grid point at 1.80 V, and the sub-grid points at every supply
    manifest, arrays = synthetic_store()
    points = [(3, i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    points += [(k, i, j) for k in range(len(SUPPLIES)) for i in model.sub_slews(len(SLEWS)) for j in model.sub_loads(len(LOADS))]
    for index in points:
        vdd, slew, load = SUPPLIES[index[0]], SLEWS[index[1]], LOADS[index[2]]
        event = fitted.predict("A", "Y", "fall", slew, load, vdd)
        stored = arrays[key("A", "Y", "fall", "i_vgnd_ua")][index]
        edges = measure.bin_edges(*arrays[key("A", "Y", "fall", "span_ps")][index])
        assert measure.peaks(event.vgnd_edges_ps, event.i_vgnd_ua) == pytest.approx(
            measure.peaks(edges, stored), rel=1e-4, abs=1e-9)
        assert model.charge(event.vgnd_edges_ps, event.i_vgnd_ua) == pytest.approx(
            arrays[key("A", "Y", "fall", "q_vgnd_fc")][index], rel=1e-9)


def test_peak_is_a_mean_over_the_window_wherever_it_sits():
    edges = np.linspace(0.0, 256.0, 257)
    current = np.where(np.arange(256) == 100, 50.0, 2.0)
    assert measure.peaks(edges, current) == pytest.approx((50.0, 0.0))
    assert measure.peaks(edges, -current) == pytest.approx((0.0, 50.0))

    # the same waveform in quarter bins gives the same peak
    fine = np.linspace(0.0, 256.0, 1025)
    assert measure.peaks(fine, np.repeat(current, 4))[0] == pytest.approx(50.0)

    # a spike a quarter of the window wide counts as its mean over the window
    spike = np.where(np.arange(1024) == 401, 100.0, 0.0)
    assert measure.peaks(fine, spike)[0] == pytest.approx(25.0)


def test_peak_interpolation_along_slew_is_exact_on_a_bilinear_table():
    # a table whose four corners all differ and that is linear in each axis: the shape-preserving
    # cubic along slew and the line along load give it back exactly, off the grid in both axes and in
    # the last interval of each
    slews, loads = [5.0, 12.0, 40.0, 100.0], [1.0, 4.0, 20.0]

    def exact(slew, load):
        return 3.0 + 2.0 * slew + 0.5 * load + 0.1 * slew * load

    table = np.array([[exact(x, y) for y in loads] for x in slews])
    for slew, load in ((8.0, 2.5), (70.0, 12.0), (99.0, 19.0), (5.0, 1.0), (100.0, 20.0)):
        assert model.monotone_along_slew(table, slews, loads, slew, load) == pytest.approx(exact(slew, load))
    for slew, load, axis in ((4.99, 2.0, "input slew"), (100.01, 2.0, "input slew"), (8.0, 0.99, "load"),
                             (8.0, 20.01, "load")):
        with pytest.raises(model.OutsideGrid, match=axis):
            model.monotone_along_slew(table, slews, loads, slew, load)


def test_peak_interpolation_along_slew_follows_a_bend_without_overshoot():
    # peak times ramp of a spike of 1000 units read over an 11 ps window: it rises with the ramp while
    # the window is longer than the ramp and is flat beyond; the cubic stays between its neighbours and
    # follows the bend closer than a line
    slews = np.array([5.0, 13.0, 33.0, 60.0])
    truth = lambda slew: 1000.0 * np.minimum(slew, 11.0) / 11.0
    column = truth(slews)[:, None]
    for slew in (6.0, 9.0, 20.0, 45.0):
        cubic = model.monotone_along_slew(column, slews, [1.0], slew, 1.0)
        i = int(np.searchsorted(slews, slew)) - 1
        low, high = sorted(column[i:i + 2, 0])
        assert low - 1e-9 <= cubic <= high + 1e-9
    line = np.interp(9.0, slews, column[:, 0])
    assert abs(model.monotone_along_slew(column, slews, [1.0], 9.0, 1.0) - truth(9.0)) < abs(line - truth(9.0))


# the local cubic along slew against scipy's PCHIP; the first column turns back at both ends, so that
# the end rule sets one end slope to zero and holds the other at three times its interval's slope
PCHIP_COLUMNS = {"all differ": ([5.0, 12.0, 33.0, 60.0, 87.0, 155.0, 224.0, 402.0],
                                [0.0, 1.0, 21.0, 13.0, 12.5, 20.0, 7.0, 8.0]),
                 "flat and turning": ([1.0, 2.0, 4.0, 7.0, 11.0, 16.0, 23.0], [2.0, 2.0, 2.0, 5.0, 3.0, 4.0, 4.0]),
                 "two points": ([1.0, 3.0], [2.0, 5.0])}


@pytest.mark.parametrize("name", PCHIP_COLUMNS)
def test_local_pchip_equals_scipy_in_every_interval(name):
    from scipy.interpolate import PchipInterpolator

    axis, values = (np.array(column) for column in PCHIP_COLUMNS[name])
    spline = PchipInterpolator(axis, values)
    points = [low + share * (high - low) for low, high in zip(axis, axis[1:]) for share in (0.13, 0.5, 0.87)]
    worst = 0.0
    for x in points + list(axis):
        found, expected = model.pchip(axis, values, x), float(spline(x))
        worst = max(worst, abs(found - expected))
        assert found == pytest.approx(expected, rel=1e-13, abs=1e-13)
    print(f"{name}: {len(points)} points off the grid, largest difference from scipy {worst:.3g}")


def test_peak_interpolation_along_slew_equals_scipy_off_the_load_grid():
    from scipy.interpolate import PchipInterpolator

    slews, values = (np.array(column) for column in PCHIP_COLUMNS["all differ"])
    loads = np.array([1.0, 4.0, 9.0])
    table = np.stack([values, values[::-1], 0.5 * values], axis=1)
    for slew, load in ((6.0, 2.0), (100.0, 6.5), (300.0, 8.0), (402.0, 1.0)):
        share = (load - 1.0) / 3.0 if load < 4.0 else (load - 4.0) / 5.0
        low = 0 if load < 4.0 else 1
        column = (1 - share) * table[:, low] + share * table[:, low + 1]
        expected = float(PchipInterpolator(slews, column)(slew))
        assert model.monotone_along_slew(table, slews, loads, slew, load) == pytest.approx(expected, rel=1e-13)


def test_two_loaded_runs_less_the_open_one():
    # SUM loaded draws 30 fC in a pulse at 40 ps, COUT loaded 20 fC at 90 ps, and each holds the cell's
    # own 5 fC at 10 ps that the open run holds alone; each run has bins of its own
    def run(parts, last):
        edges = np.linspace(-5.0, last, 257)
        current = sum(pulse(edges, charge, centre, 8.0) for charge, centre in parts)
        return model.Event(1.0, 1.0, model.charge(edges, current), -model.charge(edges, current), edges, current, edges, -current)

    own = (5.0, 10.0)
    first, second, both_open = run([own, (30.0, 40.0)], 300.0), run([own, (20.0, 90.0)], 500.0), run([own], 200.0)
    event = model.both_loaded(first, second, both_open)
    expected = run([own, (30.0, 40.0), (20.0, 90.0)], 500.0)
    assert event.q_vpwr_fc == pytest.approx(55.0, rel=1e-3) and event.q_vgnd_fc == pytest.approx(-55.0, rel=1e-3)
    assert model.charge(event.vpwr_edges_ps, event.i_vpwr_ua) == pytest.approx(event.q_vpwr_fc, rel=1e-9)
    for moment in (12.0, 45.0, 95.0, 400.0):
        def running(edges, current):
            return np.interp(moment, edges, np.concatenate([[0.0], np.cumsum(current * np.diff(edges))]))
        assert running(event.vpwr_edges_ps, event.i_vpwr_ua) == pytest.approx(
            running(expected.vpwr_edges_ps, expected.i_vpwr_ua), rel=2e-3, abs=1.0)
    assert np.isnan(event.delay_ps) and np.isnan(event.slew_ps)


def test_two_loaded_outputs_without_an_open_run_fail(fitted):
    with pytest.raises(RunError, match="has no open run of pattern A"):
        fitted.predict_loads("A", "rise", 20.0, {"Y": 2.0, "Z": 3.0}, 1.8)
    events, event = fitted.predict_loads("A", "rise", 20.0, {"Y": 2.0}, 1.8)
    assert event is events["Y"]


def test_charge_correction_at_a_net_charge_near_zero():
    # second review case 3: lobes of +15.5 and -15 fC, and a predicted net of -0.5 fC
    edges = np.linspace(0.0, 400.0, 257)
    current = pulse(edges, 15.5, 100.0, 20.0) + pulse(edges, -15.0, 250.0, 20.0)
    corrected = model.correct_charge(edges, current, -0.5)
    assert model.charge(edges, corrected) == pytest.approx(-0.5, abs=1e-9)
    for lobe in (slice(0, 128), slice(128, 256)):
        before, after = np.max(np.abs(current[lobe])), np.max(np.abs(corrected[lobe]))
        print(f"lobe peak {before:.2f} uA becomes {after:.2f} uA")
        assert abs(after - before) < 0.05 * before


def test_charge_correction_never_multiplies():
    # a waveform whose net charge is zero takes the missing charge without being scaled
    edges = np.linspace(0.0, 400.0, 257)
    current = pulse(edges, 10.0, 100.0, 20.0) + pulse(edges, -10.0, 250.0, 20.0)
    corrected = model.correct_charge(edges, current, 1.0)
    assert model.charge(edges, current) == pytest.approx(0.0, abs=1e-9)
    assert model.charge(edges, corrected) == pytest.approx(1.0)
    assert np.max(np.abs(corrected)) < 1.2 * np.max(np.abs(current))


# The exact charge correction on eight 1 ps bins of 0, 2, 4, 8, 4, 2, 0 and -4 uA, which hold 16 uA ps.
# The pulse is |i| (1 - |i| / top), with top the largest bin of the same sign, and it is cleared in the
# windows of the largest draw and return, so it is 1.5, 2, 2 and 1.5 over 7 in bins 1, 2, 4 and 5. A
# scale s moves bins 1 and 5 by 1.5 s / 7 and bins 2 and 4 by 2 s / 7 until they reach the 8 uA draw,
# at s = 28 and s = 14.
CORRECTED_EDGES = np.arange(9.0)
CORRECTED_BINS = np.array([0.0, 2.0, 4.0, 8.0, 4.0, 2.0, 0.0, -4.0])


@pytest.mark.parametrize("missing, expected", [
    # no bin reaches the draw: s = 3, so the waveform takes 3 times the pulse
    (3.0, CORRECTED_BINS + 3.0 * np.array([0.0, 1.5, 2.0, 0.0, 2.0, 1.5, 0.0, 0.0]) / 7.0),
    # bins 2 and 4 are held at the draw and carry 8, and s = 21 moves bins 1 and 5 by the other 9
    (17.0, np.array([0.0, 6.5, 8.0, 8.0, 8.0, 6.5, 0.0, -4.0])),
    # every bin of the pulse at the draw carries 20, and the other 20 is spread over the 8 ps
    (40.0, np.array([2.5, 10.5, 10.5, 10.5, 10.5, 10.5, 2.5, -1.5]))])
def test_charge_correction_solves_the_scale_exactly(missing, expected):
    charge_fc = (16.0 + missing) / model.UA_PS_PER_FC
    corrected = model.correct_charge(CORRECTED_EDGES, CORRECTED_BINS, charge_fc, 8.0, 4.0)
    print(f"{missing} uA ps missing: {np.round(corrected, 6)}")
    assert corrected == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert model.charge(CORRECTED_EDGES, corrected) == pytest.approx(charge_fc, rel=1e-12)

    # the same waveform turned over takes the charge turned over, held at the return instead
    turned = model.correct_charge(CORRECTED_EDGES, -CORRECTED_BINS, -charge_fc, 4.0, 8.0)
    assert turned == pytest.approx(-expected, rel=1e-12, abs=1e-12)


# files


def test_model_file_truncated_or_garbled_fails(tmp_path, monkeypatch):
    manifest, arrays = synthetic_store()
    built = model.build(manifest, arrays)
    path = model.model_path("clkinv_8", "tt_025C_1v80", tmp_path)
    path.parent.mkdir(parents=True)
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **built)
    assert model.Model.load("clkinv_8", "tt_025C_1v80", tmp_path).predict("A", "Y", "rise", 20.0, 2.0, 1.7)

    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RunError, match="can't be read"):
        model.Model.load("clkinv_8", "tt_025C_1v80", tmp_path)
    path.write_bytes(b"garbled" * 100)
    with pytest.raises(RunError, match="can't be read"):
        model.Model.load("clkinv_8", "tt_025C_1v80", tmp_path)
    path.unlink()
    with pytest.raises(RunError, match="no model"):
        model.Model.load("clkinv_8", "tt_025C_1v80", tmp_path)

    # a model that lacks one waveform part is refused
    del built[key("A", "Y", "fall", "i_vgnd_ua") + "|weights"]
    with pytest.raises(RunError, match="no A|Y|fall|i_vgnd_ua|weights"):
        model.Model(built)


def test_store_without_a_supply_fails_and_names_it():
    manifest, arrays = synthetic_store()
    keep = [0, 1, 3, 4]
    thinned = {name: (values[keep] if name not in ("slew_ps", "load_ff") else values) for name, values in arrays.items()}
    with pytest.raises(RunError, match="1.7 V"):
        model.build(manifest, thinned)


def test_store_without_a_sub_grid_point_fails_and_names_it():
    manifest, arrays = synthetic_store()

    # a point off the sub-grid at another supply is not needed
    arrays[key("A", "Y", "rise", "delay_ps")][0, 1, 1] = np.nan
    model.build(manifest, arrays)

    # a sub-grid point is, and so is every point at 1.80 V
    arrays[key("A", "Y", "rise", "delay_ps")][0, 2, 3] = np.nan
    with pytest.raises(RunError, match=r"lacks A\|Y\|rise\|delay_ps at the sub-grid"):
        model.build(manifest, arrays)
    manifest, arrays = synthetic_store()
    arrays[key("A", "Y", "fall", "i_vgnd_ua")][3, 1, 1, 7] = np.nan
    with pytest.raises(RunError, match=r"lacks A\|Y\|fall\|i_vgnd_ua at 1.8 V"):
        model.build(manifest, arrays)
