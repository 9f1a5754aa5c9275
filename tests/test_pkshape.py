import math

import numpy as np
import pytest

from laokeen import pklaw, pkshape


# spread between shapes

def test_spread_known_answer():
    assert pkshape.spread_pct([99.0, 100.0, 101.0]) == pytest.approx(2.0)


def test_spread_catches_a_factor_of_two():
    assert pkshape.spread_pct([50.0, 100.0]) == pytest.approx(100 * 50 / 75)
    assert pkshape.spread_pct([100.0, 100.0, 100.0]) == 0.0


def test_spread_order_does_not_matter():
    assert pkshape.spread_pct([101.0, 99.0, 100.0]) == pkshape.spread_pct([99.0, 100.0, 101.0])


@pytest.mark.parametrize("values", [[], [100.0], [100.0, math.nan], [-1.0, -2.0], [1.0, math.inf]])
def test_spread_refuses_bad_readings(values):
    with pytest.raises(ValueError):
        pkshape.spread_pct(values)


# worst figure

def test_worst_picks_the_largest_in_either_order():
    assert pkshape.worst({"a": 1.2, "b": 3.4}) == ("b", 3.4)
    assert pkshape.worst({"b": 3.4, "a": 1.2}) == ("b", 3.4)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        pkshape.worst({})
    with pytest.raises(ValueError):
        pkshape.worst({"a": 1.0, "b": math.nan})


# chain flatness

def test_flatness_of_a_flat_chain_is_zero():
    frequencies = np.geomspace(1e8, 2e10, 200)
    assert pkshape.flatness_pct(frequencies, 3 + 0 * frequencies) == pytest.approx(0.0, abs=1e-9)


def test_flatness_known_answer_and_out_of_band_ignored():
    frequencies = np.geomspace(1e8, 2e10, 400)
    gains = np.where(frequencies < 6e9, 1.0, 1.2)
    gains = np.where(frequencies > 12e9, 5.0, gains)
    inside = gains[(frequencies >= 0.5e9) & (frequencies <= 12e9)]
    mean = inside.mean()
    assert pkshape.flatness_pct(frequencies, gains) == pytest.approx(100 * max(1.2 / mean - 1, 1 - 1 / mean))


def test_flatness_sees_a_droop_of_half():
    frequencies = np.geomspace(1e8, 2e10, 400)
    gains = np.where(frequencies > 8e9, 0.5, 1.0)
    assert pkshape.flatness_pct(frequencies, gains) > 20


def test_flatness_refuses_a_run_short_of_the_band():
    frequencies = np.geomspace(1e8, 1e10, 100)
    with pytest.raises(ValueError):
        pkshape.flatness_pct(frequencies, 1 + 0 * frequencies)
    with pytest.raises(ValueError):
        pkshape.flatness_pct(frequencies[:-1], 1 + 0 * frequencies)
    with pytest.raises(ValueError):
        pkshape.flatness_pct(np.geomspace(1e8, 2e10, 10), np.full(10, np.nan))


# ranges

def test_range_of_each_peak():
    assert [pkshape.range_of(peak) for peak in (21.9, 50.0, 53.4, 104.3, 125.0, 130.4)] == [0, 0, 1, 1, 1, 2]
    with pytest.raises(ValueError):
        pkshape.range_of(0.0)


# shaped pilots

def pulse(width_ps=30.0, dt=1e-12):
    time = np.arange(3000) * dt
    return np.exp(-0.5 * ((time - 1e-9) / (width_ps * 1e-12)) ** 2)


def test_pilot_p_of_a_pulse_has_its_peaks_half_a_period_apart():
    wave = pklaw.periodic("pilot_p", pulse())
    assert wave.size == 2000
    assert int(np.argmax(wave)) == 0
    assert int(np.argmin(wave)) == 1000
    assert wave.max() == pytest.approx(-wave.min())
    assert abs(wave.mean()) < 1e-6


def test_pilot_d_puts_minus_one_a_ui_before_plus_one():
    wave = pklaw.periodic("pilot_d", pulse(10.0))
    assert int(np.argmax(wave)) == pytest.approx(62.5, abs=1)
    assert int(np.argmin(wave)) == 0


def test_shaped_points_reach_the_peak_asked_for():
    points = pklaw.shaped_points("pilot_p", pulse(), 0.04, 1)
    values = np.array([value for _, value in points])
    assert values.max() == pytest.approx(0.04, rel=1e-6)
    assert values.min() == pytest.approx(-0.04, rel=1e-6)
    peak_time = points[int(np.argmax(values))][0]
    assert peak_time == pytest.approx(pklaw.T0 + pklaw.UI / 2, abs=1e-13)


def test_pilot_d_scale_of_a_symmetric_doublet():
    assert pkshape.pilot_d_scale(pulse(10.0)) == pytest.approx(1.0, abs=5e-3)
    assert pkshape.pilot_d_scale(pulse(40.0)) > 1.0


def test_shaped_pilot_refuses_a_pulse_without_a_main_cursor():
    with pytest.raises(ValueError):
        pklaw.periodic("pilot_p", -pulse())
    with pytest.raises(ValueError):
        pklaw.periodic("idle", pulse())
    with pytest.raises(ValueError):
        pklaw.periodic("pilot_p", np.array([1.0, math.nan, 0.0]))


def test_reference_code_of_the_ladder_amplitudes():
    assert pklaw.reference_code(0.0427) == 6
    assert pklaw.reference_code(0.0219) == 3
    with pytest.raises(ValueError):
        pklaw.reference_code(0.030)


def test_thin_keeps_the_corners_of_a_triangle_only():
    times = np.arange(11.0)
    values = np.concatenate([np.arange(6.0), 4.0 - np.arange(5.0)])
    assert pklaw.thin(times, values, 1e-9) == [0, 5, 10]


def test_thin_keeps_a_turning_point_that_the_tolerance_would_drop():
    times = np.arange(5.0)
    values = np.array([0.0, 0.0, 1e-6, 0.0, 0.0])
    assert 2 in pklaw.thin(times, values, 1.0)


def test_thin_stays_within_its_tolerance_and_drops_points():
    times = np.arange(0, 2000e-12, 4e-12)
    values = 0.03 * np.exp(-((times - 1e-9) / 40e-12) ** 2)
    kept = pklaw.thin(times, values, 30e-6)
    line = np.interp(times, times[kept], values[kept])
    assert np.max(np.abs(line - values)) <= 30e-6
    assert len(kept) < len(times) / 3
    assert pklaw.thin(times, values, 15e-6) != kept


def test_shaped_points_are_thinned_and_keep_the_peak():
    points = pklaw.shaped_points("pilot_p", pulse(), 0.04, 1)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.max(values) == pytest.approx(0.04, rel=1e-6)
    assert len(points) < (pklaw.T0 + pklaw.PERIOD + 2 * pklaw.UI) / pklaw.PWL_STEP / 2
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("times, values, tolerance", [
    ([0.0], [1.0], 0.1), ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.1), ([0.0, 1.0], [0.0, math.nan], 0.1),
    ([0.0, 1.0], [0.0, 1.0], -1.0), ([0.0, 1.0], [0.0, 1.0], math.nan)])
def test_thin_refuses_bad_input(times, values, tolerance):
    with pytest.raises(ValueError):
        pklaw.thin(times, values, tolerance)
