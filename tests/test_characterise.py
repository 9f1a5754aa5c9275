import io
import math

import numpy as np
import pytest

from laokeen import characterise, pkdet_table, pklaw

UI = characterise.UI
T0 = characterise.T0
LAW = pkdet_table.LAW[(0, 0)]


def pulse_from_cursors(cursors, peak_at=1e-9, step=0.25e-12):
    """Piecewise-linear pulse through the given cursors, one UI apart."""
    time = np.arange(0, peak_at + 14 * UI, step)
    every = {k: cursors.get(k, 0.0) for k in range(-6, 14)}
    knots = [peak_at + k * UI for k in every]
    return time, np.interp(time, knots, list(every.values()), left=0.0, right=0.0)


def decaying_pulse(peak_ui=20, length_ui=48, tail_ui=3.0, dt=1e-12):
    """Samples from launch of a pulse peaking at peak_ui with an exponential tail of tail_ui."""
    tau = np.arange(int(round(length_ui * UI / dt))) * dt
    peak = peak_ui * UI
    rise = np.exp(-((tau - peak) / (0.6 * UI)) ** 2)
    fall = np.exp(-(tau - peak) / (tail_ui * UI))
    return 0.1 * np.where(tau < peak, rise, fall)


# resampling
def test_resample_starts_at_launch_on_a_1_ps_grid():
    time = np.array([0.0, 50e-12, 100e-12, 3.1e-9])
    ramp = time * 1e9
    samples = characterise.resample(time, ramp, start=T0, dt=1e-12)
    assert samples.size == 3001
    assert samples[0] == pytest.approx(T0 * 1e9)
    assert samples[1000] == pytest.approx((T0 + 1e-9) * 1e9)
    assert samples[-1] == pytest.approx(3.1)


def test_resample_uneven_steps():
    time = np.array([0.0, 1e-10, 1.5e-10, 4e-10, 1e-9])
    response = np.where(time < 1.2e-10, 0.0, 1.0)
    samples = characterise.resample(time, response, start=0.0, dt=1e-11)
    assert samples[10] == pytest.approx(0.0)
    assert samples[12] == pytest.approx(0.4)
    assert samples[15] == pytest.approx(1.0)


@pytest.mark.parametrize("time, response, start", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 2.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 3e-9),
    ([0.0], [0.0], 0.0),
])
def test_resample_refuses_garbled_runs(time, response, start):
    with pytest.raises(ValueError):
        characterise.resample(np.array(time), np.array(response), start=start)


# pulse checks
def test_check_pulse_gives_the_tail():
    samples = decaying_pulse()
    tail = characterise.check_pulse(samples)
    assert tail == pytest.approx(math.exp(-(48 - 1 - 20) / 3.0), rel=0.05)


def test_check_pulse_refuses_a_pulse_that_ends_too_soon_after_its_peak():
    with pytest.raises(ValueError, match="UI after its peak"):
        characterise.check_pulse(decaying_pulse(peak_ui=30, length_ui=48))


def test_check_pulse_refuses_a_slow_tail():
    with pytest.raises(ValueError, match="last UI"):
        characterise.check_pulse(decaying_pulse(tail_ui=8.0))


def test_check_pulse_refuses_inverted_short_or_broken_pulses():
    samples = decaying_pulse()
    with pytest.raises(ValueError):
        characterise.check_pulse(-samples)
    with pytest.raises(ValueError):
        characterise.check_pulse(samples[:1000])
    broken = samples.copy()
    broken[5] = math.nan
    with pytest.raises(ValueError):
        characterise.check_pulse(broken)


# cursors
CHANNEL = {-2: 0.0, -1: 0.08, 0: 1.0, 1: 0.3, 2: 0.05, 3: 0.0}


def test_cursors_known_pulse():
    time, response = pulse_from_cursors(CHANNEL)
    found, delay = characterise.cursors(time, response)
    for k in range(-2, 4):
        assert found[k] == pytest.approx(CHANNEL[k], abs=1e-9)
    assert delay == pytest.approx(1e-9 - T0, abs=0.5e-12)


def test_cursors_pre_and_post_not_swapped():
    time, response = pulse_from_cursors({-1: 0.3, 0: 1.0, 1: 0.1})
    found, _ = characterise.cursors(time, response)
    assert found[-1] == pytest.approx(0.3) and found[1] == pytest.approx(0.1)


def test_cursors_reject_inverted_pulse():
    time, response = pulse_from_cursors(CHANNEL)
    with pytest.raises(RuntimeError):
        characterise.cursors(time, -response)


# interpolator
def test_miss_wraps_by_one_ui():
    assert characterise.miss(10e-12, 5e-12) == pytest.approx(5e-12)
    assert characterise.miss(5e-12, 10e-12) == pytest.approx(-5e-12)
    assert characterise.miss(10e-12 + UI, 5e-12) == pytest.approx(5e-12)
    assert characterise.miss(60e-12, 0.0) == pytest.approx(-2.5e-12)


def test_interpolate_across_wrap_stays_within_one_period():
    period = 125e-12
    measured = {code: (code * period / 64 + 120e-12) % period for code in range(0, 64, 4)}
    delays = characterise.interpolate(measured, 4)
    assert sorted(delays) == list(range(64))
    for code in range(64):
        expected = (code * period / 64 + 120e-12) % period
        assert delays[code] == pytest.approx(expected, abs=1e-15)
        assert 0 <= delays[code] < period


def test_interpolate_rejects_reversal():
    measured = {code: code * 125e-12 / 64 for code in range(0, 64, 4)}
    measured[8], measured[12] = measured[12], measured[8]
    with pytest.raises(RuntimeError):
        characterise.interpolate(measured, 4)


# detector law
def test_law_reading_interpolates_and_extrapolates_on_the_last_segment():
    law = [(0, 0), (10, 5), (20, 25)]
    assert characterise.law_reading(law, [5, 15, 30]) == pytest.approx([2.5, 15, 45])


def test_law_reading_refuses_a_falling_law():
    with pytest.raises(ValueError):
        characterise.law_reading([(0, 0), (10, 5), (20, 4)], [5])


@pytest.mark.parametrize("a, b", [(0.8, 1.3), (1.55, 0.52), (1.0, 2.0)])
def test_fit_shape_recovers_both_scales(a, b):
    peaks = np.array([15.0, 20.0, 30.0, 40.0])
    readings = a * characterise.law_reading(LAW, b * peaks)
    found_a, found_b = characterise.fit_shape(LAW, list(zip(peaks, readings)))
    assert found_a == pytest.approx(a, rel=0.01)
    assert found_b == pytest.approx(b, rel=0.01)


def test_fit_shape_refuses_non_positive_points():
    with pytest.raises(ValueError):
        characterise.fit_shape(LAW, [(20.0, 10.0), (40.0, -1.0)])
    with pytest.raises(ValueError):
        characterise.fit_shape(LAW, [(20.0, 10.0)])


@pytest.mark.parametrize("peaks", [(15.0, 30.0), (15.0, 50.0)])
@pytest.mark.parametrize("a, b", [(0.94, 1.06), (0.8, 1.35), (1.6, 0.7)])
def test_fit_shape_of_two_points_keeps_off_the_foot(peaks, a, b):
    points = [(peak, a * characterise.law_reading(LAW, [b * peak])[0]) for peak in peaks]
    found_a, found_b = characterise.fit_shape(LAW, points)
    assert found_a == pytest.approx(a, rel=0.01)
    assert found_b == pytest.approx(b, rel=0.01)
    assert found_b * min(peaks) >= LAW[1][0]


def test_fit_shape_of_two_points_refuses_a_law_that_they_cannot_reach():
    with pytest.raises(ValueError):
        characterise.fit_shape(LAW, [(1.0, 0.5), (1.5, 1.0)])


@pytest.mark.parametrize("b", [0.5, 0.78, 2.0])
def test_fit_shape_of_one_point_scales_the_peak_axis(b):
    point = (40.0, characterise.law_reading(LAW, [b * 40.0])[0])
    scale, found_b = characterise.fit_shape(LAW, [point], scale_readings=False)
    assert scale == 1.0
    assert found_b == pytest.approx(b, rel=2e-3)
    with pytest.raises(ValueError):
        characterise.fit_shape(LAW, [point])


def test_corner_law_passes_through_each_point_and_keeps_the_shape_beyond():
    points = [(20.0, 13.7), (30.0, 40.0), (40.0, 75.35)]
    law, (a, b) = characterise.corner_law(LAW, points)
    assert law[0] == (0.0, 0.0)
    assert all(p2 > p1 and r2 > r1 for (p1, r1), (p2, r2) in zip(law, law[1:]))
    for peak, reading in points:
        assert characterise.law_reading(law, [peak])[0] == pytest.approx(reading, rel=1e-9)
    beyond = 50.0 / b
    assert beyond > 40.0
    last = 40.0
    ratio = 75.35 / (a * characterise.law_reading(LAW, [b * last])[0])
    assert characterise.law_reading(law, [beyond])[0] == pytest.approx(a * ratio * LAW[-1][1], rel=1e-6)


def test_rising_drops_points_past_the_top_of_the_hold():
    assert characterise.rising([(40, 150.0), (15, 20.0), (50, 149.0), (30, 90.0)]) == [(15, 20.0), (30, 90.0),
                                                                                       (40, 150.0)]


class Table:
    base = ((0.0, 0.0), (10.0, 7.0), (20.0, 45.0), (30.0, 93.0), (50.0, 152.0))
    LAW = {(0, 0): base, (1, 0): tuple((2.5 * p, r) for p, r in base), (2, 0): tuple((7.0 * p, r) for p, r in base)}
    REFERENCE = {(0, 0): 43.7}


def test_range_scale_matches_the_peak_axes():
    assert characterise.range_scale(Table, 1) == pytest.approx(2.5, rel=1e-3)
    assert characterise.range_scale(Table, 2) == pytest.approx(7.0, rel=1e-3)


def test_laws_scale_ranges_and_keep_polarity_where_simulated():
    found = {"pilot_p": [(15.0, 22.0), (20.0, 45.0), (30.0, 93.0), (40.0, 130.0)],
             "pilot_d": {0: [(20.0, 36.0), (40.0, 111.0)], 1: [(20.0, 42.0), (40.0, 125.0)]}}
    result, fits = characterise.laws(found, Table)
    assert sorted(result) == sorted(characterise.LAW_KEYS)
    assert result["law_p_0_1"] == result["law_p_0_0"]
    assert result["law_d_0_1"] != result["law_d_0_0"]
    for key in ("p_0_0", "p_0_1", "d_0_0", "d_0_1"):
        base = result[f"law_{key}"]
        letter, _, pol = key.split("_")
        for rng, scale in ((1, 2.5), (2, 7.0)):
            scaled = result[f"law_{letter}_{rng}_{pol}"]
            assert [p for p, _ in scaled] == pytest.approx([scale * p for p, _ in base], rel=1e-3)
            assert [r for _, r in scaled] == [r for _, r in base]
    assert characterise.law_reading(result["law_d_0_0"], [20.0])[0] == pytest.approx(36.0)
    assert characterise.law_reading(result["law_d_0_1"], [20.0])[0] == pytest.approx(42.0)
    assert characterise.law_reading(result["law_d_2_1"], [280.0])[0] == pytest.approx(125.0, rel=1e-3)


# hold settling
def settling_samples(tau, settled=0.15, period=2e-9, holds=(0.12, 0.14, 0.16, 0.2)):
    shrink = math.exp(-period / tau)
    return [(hold, -(1 - shrink) * (hold - settled)) for hold in holds]


@pytest.mark.parametrize("tau", [10e-9, 40e-9])
def test_settle_time_from_the_drift_slope(tau):
    assert characterise.settle_time(settling_samples(tau)) == pytest.approx(tau, rel=1e-6)
    assert characterise.settle_time(settling_samples(tau)[::-1]) == pytest.approx(tau, rel=1e-6)


def test_settle_time_uses_the_narrowest_bracket():
    samples = settling_samples(10e-9, holds=(0.149, 0.151)) + [(0.05, 0.02), (0.3, -0.05)]
    assert characterise.settle_time(samples) == pytest.approx(10e-9, rel=1e-6)


def test_settle_time_refuses_samples_that_do_not_bracket_or_do_not_settle():
    with pytest.raises(ValueError):
        characterise.settle_time([(0.1, 1e-3), (0.2, 2e-3)])
    with pytest.raises(ValueError):
        characterise.settle_time([(0.1, -1e-3), (0.2, 1e-3)])
    with pytest.raises(ValueError):
        characterise.settle_time([(0.1, 1e-3), (0.2, math.nan)])


def test_drift_slope_and_newton_periods():
    samples = [(0.150, 0.4e-3), (0.152, -0.1e-3), (0.160, -1.5e-3)]
    assert characterise.drift_slope(samples) == pytest.approx(-0.25)
    assert characterise.drift_slope(samples[::-1]) == pytest.approx(-0.25)
    assert characterise.newton_periods(samples, stretch=1.0) == pytest.approx(4.0)
    assert characterise.newton_periods(samples, stretch=1.5) == pytest.approx(6.0)
    assert characterise.newton_periods([(0.1, 1e-3), (0.1001, -1e-3)]) == 1.5
    assert characterise.newton_periods([(0.1, 1e-3), (0.2, -1e-6)]) == 10.0
    assert characterise.newton_periods([(0.1, 1e-3), (0.2, 2e-3)]) == 10.0
    with pytest.raises(ValueError):
        characterise.newton_periods([(0.1, 1e-3)])


def test_drift_slope_of_one_side_takes_the_two_samples_of_least_drift():
    samples = [(0.160, -1.5e-3), (0.152, -0.1e-3), (0.153, -0.4e-3)]
    assert characterise.drift_slope(samples, one_side=True) == pytest.approx(-0.3)
    assert characterise.drift_slope(samples[::-1], one_side=True) == pytest.approx(-0.3)
    assert characterise.settle_time(samples) == pytest.approx(-pklaw.PERIOD / math.log(0.7))
    assert characterise.newton_periods(samples) == pytest.approx(1 / 0.3)
    below = [(0.140, 2.0e-3), (0.148, 0.05e-3), (0.147, 0.35e-3)]
    assert characterise.drift_slope(below, one_side=True) == pytest.approx(-0.3)
    with pytest.raises(ValueError, match="bracket"):
        characterise.drift_slope(samples)
    with pytest.raises(ValueError):
        characterise.drift_slope([(0.15, -1e-3), (0.15, -2e-3)], one_side=True)


def test_predicted_reading_from_the_points_found_so_far():
    assert characterise.predicted(LAW, [], 30.0) == pytest.approx(LAW[5][1])
    one = [(15.0, characterise.law_reading(LAW, [30.0])[0])]
    assert characterise.predicted(LAW, one, 25.0) == pytest.approx(LAW[-1][1], rel=2e-3)
    two = [(15.0, 20.0), (30.0, 60.0)]
    assert characterise.predicted(LAW, two, 30.0) == pytest.approx(60.0)
    assert characterise.predicted(LAW, two, 15.0) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        characterise.predicted(LAW, [(15.0, -1.0)], 30.0)
    with pytest.raises(ValueError):
        characterise.predicted(LAW, [(15.0, math.nan)], 30.0)


def test_a_pilot_at_a_tenth_of_the_law_fits_and_one_far_below_falls_back():
    low = [(30.0, float(characterise.law_reading(LAW, [3.0])[0]))]
    assert characterise.predicted(LAW, low, 30.0) == pytest.approx(low[0][1], rel=2e-3)
    _, scale = characterise.fit_shape(LAW, low, scale_readings=False)
    assert scale == pytest.approx(0.1, rel=2e-3)
    tiny = [(30.0, 1e-4)]
    expected = float(characterise.law_reading(LAW, [15.0])[0]) * 1e-4 / float(characterise.law_reading(LAW, [30.0])[0])
    assert characterise.predicted(LAW, tiny, 15.0) == pytest.approx(expected)
    assert characterise.FIT_GRID[0] == pytest.approx(0.05, rel=2e-3)
    assert characterise.FIT_GRID[-1] == pytest.approx(5.0)


def test_search_stops_at_the_tolerance_given():
    def measure(hold):
        return hold, 0.3 * (0.2 - hold)

    loose = pklaw.search(measure, 0.2008, step=0.5e-3, periods_per_tau=5.0, tolerance=0.25e-3)
    tight = pklaw.search(measure, 0.2008, step=0.5e-3, periods_per_tau=5.0)
    assert len(loose) == 2
    assert len(tight) > 2
    assert pklaw.zero_drift(loose) == pytest.approx(0.2)


@pytest.mark.parametrize("start", [0.2008, 0.1995])
def test_search_of_one_side_ends_within_tolerance(start):
    def measure(hold):
        return hold, 0.3 * (0.2 - hold) + 20 * (0.2 - hold) ** 2

    bracketed = pklaw.search(measure, start, step=0.3e-3, periods_per_tau=3.0)
    one_side = pklaw.search(measure, start, step=0.3e-3, periods_per_tau=3.0, bracketed=False)
    assert len(bracketed) > 2 and len(one_side) == 2
    assert pklaw.zero_bracketed(bracketed) and not pklaw.zero_bracketed(one_side)
    assert abs(one_side[-1][1]) < pklaw.DRIFT_TOLERANCE
    assert pklaw.zero_drift(one_side, extrapolate=True) == pytest.approx(0.2, abs=1e-5)
    with pytest.raises(ValueError, match="bracket"):
        pklaw.zero_drift(one_side)


def test_zero_drift_extrapolates_from_the_two_samples_of_least_drift():
    samples = [(0.205, -1.6e-3), (0.2004, -0.12e-3), (0.201, -0.3e-3)]
    assert pklaw.zero_drift(samples, extrapolate=True) == pytest.approx(0.2)
    assert pklaw.zero_drift(samples[::-1], extrapolate=True) == pytest.approx(0.2)
    bracketed = samples + [(0.1995, 0.15e-3)]
    assert pklaw.zero_drift(bracketed, extrapolate=True) == pytest.approx(0.2)
    with pytest.raises(ValueError, match="does not fall"):
        pklaw.zero_drift([(0.20, 0.1e-3), (0.21, 0.2e-3)], extrapolate=True)
    with pytest.raises(ValueError):
        pklaw.zero_drift([(0.20, -0.1e-3)], extrapolate=True)


class DroopingHold:
    """Runs of a hold that droops by offset before the measured phase and then drifts toward settled."""

    def __init__(self, settled=0.2, offset=0.35e-3, slope=-0.3):
        self.settled, self.offset, self.slope = settled, offset, slope
        self.starts = []

    def deck(self, setup, title, pattern, peak, rng, pol, hold, gate, periods, *args, **options):
        self.starts.append(hold)
        return title

    def read(self, path, names):
        time = np.linspace(0.0, 3e-9, 3001)
        sampled = self.starts[-1] - self.offset
        hold = sampled + self.slope * (sampled - self.settled) * np.clip((time - 0.4e-9) / pklaw.PERIOD, 0, None)
        data = {name: np.full(time.size, 0.1) for name in names}
        return data | {"time": time, "v(holdp)": hold}


@pytest.mark.parametrize("offset, runs", [(0.1e-3, 1), (0.6e-3, 2)])
def test_solve_of_one_run_takes_the_slope_given(monkeypatch, tmp_path, offset, runs):
    fake = DroopingHold(slope=-0.3)
    monkeypatch.setattr(pklaw, "deck", fake.deck)
    monkeypatch.setattr(pklaw.waves, "read_wrdata", fake.read)
    monkeypatch.setattr(pklaw.Setup, "ngspice", lambda self, name, text: "")
    setup = pklaw.Setup(tmp_path / "header", tmp_path / "netlist", tmp_path, "tt", 0.7)
    options = dict(start=fake.settled + fake.offset + offset, gate=0.1, skip=0, step=0.25e-3, periods_per_tau=4.0,
                   initial=True, bracketed=False, single=pklaw.DRIFT_TOLERANCE)
    result = pklaw.solve(setup, "r", "idle", 0.0, 0, 0, slope=-0.36, **options)
    assert result["runs"] == runs
    # a slope 20% off moves a one-run hold by a fifth of its step
    error = 0.2 / 1.2 * offset if runs == 1 else 0.0
    assert result["holdp_mv"] == pytest.approx(1e3 * (fake.settled + fake.offset + error), abs=2e-3)
    with pytest.raises(ValueError, match="slope"):
        pklaw.solve(setup, "r", "idle", 0.0, 0, 0, slope=None, **options)
    with pytest.raises(ValueError, match="slope"):
        pklaw.solve(setup, "r", "idle", 0.0, 0, 0, slope=0.3, **options)


@pytest.mark.parametrize("initial, runs", [(True, 2), (False, 4)])
def test_solve_steps_the_starting_hold_where_asked(monkeypatch, tmp_path, initial, runs):
    fake = DroopingHold()
    monkeypatch.setattr(pklaw, "deck", fake.deck)
    monkeypatch.setattr(pklaw.waves, "read_wrdata", fake.read)
    monkeypatch.setattr(pklaw.Setup, "ngspice", lambda self, name, text: "")
    setup = pklaw.Setup(tmp_path / "header", tmp_path / "netlist", tmp_path, "tt", 0.7)
    result = pklaw.solve(setup, "p", "pilot_p", 0.03, 0, 0, start=fake.settled + fake.offset + 0.6e-3, gate=0.1,
                         skip=0, step=0.25e-3, periods_per_tau=4.0, initial=initial)
    assert result["runs"] == runs
    assert result["holdp_mv"] == pytest.approx(1e3 * (fake.settled + (fake.offset if initial else 0.0)), abs=0.05)


class FakeDetector:
    """Settled holds of a detector whose pilot P law is 0.9 law(1.1 peak), pilot D pilot P at 0.8 of the peak."""

    floor = 0.126
    idle_mv = 0.5
    reference_mv = 74.0

    def __init__(self):
        self.calls = []

    def reading(self, pattern, peak_mv, ref):
        if ref:
            return self.reference_mv
        if pattern == "idle":
            return 0.0
        scale = 1.1 if pattern == "pilot_p" else 0.88
        return 0.9 * float(characterise.law_reading(LAW, [scale * peak_mv])[0])

    def __call__(self, setup, name, pattern, peak, rng, pol, ref=False, **options):
        self.calls.append((name, options))
        reading = self.reading(pattern, 1e3 * peak, ref)
        settled = self.floor + reading / 1e3
        samples = [(settled + 1e-3, -0.25e-3), (settled - 0.5e-3, 0.2e-3)]
        result = {"hold_mv": self.idle_mv + reading, "holdp_mv": 1e3 * settled, "gate": 0.118, "runs": 2,
                  "samples": samples}
        return result, samples


@pytest.mark.parametrize("corner", ["tt", "ff", "xx"])
def test_detector_starts_each_solve_from_the_points_before_it(monkeypatch, tmp_path, corner):
    fake = FakeDetector()
    monkeypatch.setattr(characterise, "solve", fake)
    bench = fake_bench(tmp_path)
    bench.corner = corner
    found = characterise.detector(bench, shape=decaying_pulse())
    names = [name for name, _ in fake.calls]
    assert names == (["idle_r0_p0"] + [f"pilot_p_{peak}_r0_p0" for peak in characterise.PILOT_P_PEAKS_MV]
                     + [f"pilot_d_{peak}_r0_p0" for peak in characterise.PILOT_D_PEAKS_MV] + ["reference_r0_p0"])
    options = dict(fake.calls)
    margin = characterise.HOLD_MARGIN
    first = characterise.PILOT_P_PEAKS_MV[0]
    ratios = characterise.PILOT_D_PEAK_RATIOS
    if corner in characterise.PRIORS:
        idle, readings, ratios, reference_peak = characterise.PRIORS[corner]
        assert options["idle_r0_p0"]["start"] == pytest.approx(idle / 1e3 + margin)
        prior, _ = characterise.corner_law(LAW, list(zip(characterise.PILOT_P_PEAKS_MV, readings)))
        assert characterise.law_reading(prior, [first])[0] == pytest.approx(readings[0])
    else:
        prior, reference_peak = LAW, characterise.REFERENCE_PEAK_MV
        assert options["idle_r0_p0"]["start"] is None
    assert options[f"pilot_p_{first}_r0_p0"]["start"] == pytest.approx(
        fake.floor + characterise.law_reading(prior, [first])[0] / 1e3 + margin)
    second = characterise.PILOT_P_PEAKS_MV[1]
    _, scale = characterise.fit_shape(prior, found["pilot_p"][:1], scale_readings=False)
    assert options[f"pilot_p_{second}_r0_p0"]["start"] == pytest.approx(
        fake.floor + characterise.law_reading(prior, [scale * second])[0] / 1e3 + margin)
    third = characterise.PILOT_P_PEAKS_MV[2]
    fitted, _ = characterise.corner_law(prior, found["pilot_p"][:2])
    assert options[f"pilot_p_{third}_r0_p0"]["start"] == pytest.approx(
        fake.floor + characterise.law_reading(fitted, [third])[0] / 1e3 + margin)
    for name, option in fake.calls:
        assert option["bracketed"] is False
    for name, option in fake.calls[1:]:
        assert option["gate"] == 0.118
        assert option["periods_per_tau"] == pytest.approx(1 / 0.3)
    for peak, reading in found["pilot_p"]:
        assert reading == pytest.approx(fake.reading("pilot_p", peak, False))
    law_p, _ = characterise.corner_law(LAW, found["pilot_p"])
    for peak, ratio in zip(characterise.PILOT_D_PEAKS_MV, ratios):
        assert options[f"pilot_d_{peak}_r0_p0"]["start"] == pytest.approx(
            fake.floor + characterise.law_reading(law_p, [ratio * peak])[0] / 1e3 + margin)
    reference = options["reference_r0_p0"]
    assert reference["start"] == pytest.approx(
        fake.floor + characterise.law_reading(law_p, [reference_peak])[0] / 1e3 + characterise.REFERENCE_MARGIN)
    assert reference["tolerance"] == characterise.REFERENCE_TOLERANCE
    assert reference["single"] == pklaw.DRIFT_TOLERANCE
    assert reference["slope"] == pytest.approx(-0.3)
    for peak in characterise.PILOT_D_PEAKS_MV:
        assert options[f"pilot_d_{peak}_r0_p0"]["single"] == pklaw.DRIFT_TOLERANCE
        assert options[f"pilot_d_{peak}_r0_p0"]["slope"] == pytest.approx(-0.3)
        assert "tolerance" not in options[f"pilot_d_{peak}_r0_p0"]
    for peak in characterise.PILOT_P_PEAKS_MV:
        assert "single" not in options[f"pilot_p_{peak}_r0_p0"]
    assert found["reference"] == pytest.approx(fake.reference_mv)
    assert found["pilot_d"][1] == found["pilot_d"][0]
    assert sum(found["runs"].values()) == 2 * len(names)
    assert len(found["settle_up"]) == len(characterise.PILOT_P_PEAKS_MV)


def test_detector_fails_when_a_solve_does_not_bracket(monkeypatch, tmp_path):
    fake = FakeDetector()

    def unbracketed(*args, **options):
        result, samples = fake(*args, **options)
        return result, [(hold, abs(change)) for hold, change in samples]

    monkeypatch.setattr(characterise, "solve", unbracketed)
    with pytest.raises(ValueError):
        characterise.detector(fake_bench(tmp_path))


# corner values
def test_coupling_tau_of_the_long_channel():
    tau = characterise.coupling_tau(1.0)
    assert tau == pytest.approx(100e-9 * (50 + 50 + 0.902), rel=1e-3)
    assert characterise.coupling_tau(1.15) - tau == pytest.approx(100e-9 * 7.5, rel=1e-6)
    with pytest.raises(ValueError):
        characterise.coupling_tau(0.0)


def test_corner_params_take_the_last_value(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include x.pm\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n.param rscale=1.2\n")
    assert characterise.corner_params(header) == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.15}
    header.write_text(".param vdd=0.7\n.param cscale=1\n")
    with pytest.raises(ValueError, match="rscale"):
        characterise.corner_params(header)


# params file
def entries():
    values = {key: [1.0] * count for key, count in characterise.FIXED_COUNTS.items()}
    values["pi_delay_ps"] = [1.953125 * code for code in range(64)]
    values |= {key: list(decaying_pulse()) for key in characterise.PULSE_KEYS}
    values |= {key: [0.0, 0.0, 10.0, 7.5, 20.0, 44.7] for key in characterise.LAW_KEYS}
    return [(key, value, "assumed") for key, value in values.items()]


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, entries(), "generated by a test")
    text = path.read_text().splitlines()
    assert text[0] == "# generated by a test"
    found = characterise.read_params(path)
    for key, values, _ in entries():
        assert found[key] == pytest.approx(values, rel=1e-8)
    assert text[text.index("# assumed") + 1].startswith("corner_index 1 ")


@pytest.mark.parametrize("key, values", [
    ("vdd", [math.nan]),
    ("mid", [math.inf]),
    ("pi_delay_ps", [1.0] * 63),
    ("reading_taps_mv", [1.0] * 65),
    ("baseline_mv", [0.0] * 5),
    ("pulse_long", [0.1] * 100),
    ("law_p_0_0", [1.0, 0.0, 10.0, 7.5]),
    ("law_d_2_1", [0.0, 0.0, 10.0, 7.5, 20.0, 7.0]),
    ("law_p_1_0", [0.0, 0.0, 10.0]),
])
def test_params_writer_refuses_bad_values(tmp_path, key, values):
    given = [(name, values if name == key else value, how) for name, value, how in entries()]
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "params.txt", given, "test")


def test_params_writer_refuses_missing_duplicated_or_unknown_keys(tmp_path):
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "params.txt", entries()[1:], "test")
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "params.txt", entries() + entries()[:1], "test")
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "params.txt", entries() + [("extra", [1.0], "assumed")], "test")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vdd 1 1", "vdd 2 1"),
    lambda text: text.replace("vdd 1 1", "vdd 1 one"),
    lambda text: text.replace("vdd 1 1", "vdd"),
    lambda text: text.replace("mid 1 1\n", ""),
    lambda text: text + "vdd 1 1\n",
])
def test_params_reader_refuses_garbled_files(tmp_path, edit):
    path = tmp_path / "params.txt"
    characterise.write_params(path, entries(), "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        characterise.read_params(path)


def test_params_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.read_params(tmp_path / "none.txt")


def test_params_keys_keep_only_the_pulses_asked_for():
    keys = characterise.params_keys(["long"])
    assert "pulse_long" in keys
    assert "pulse_short" not in keys and "pulse_24db" not in keys
    assert set(characterise.KEYS) - set(keys) == {"pulse_short", "pulse_24db"}
    assert characterise.params_keys() == characterise.KEYS


@pytest.mark.parametrize("channels", [[], ["medium"], ["long", "ch_long"]])
def test_params_keys_refuse_unknown_or_no_channels(channels):
    with pytest.raises(ValueError):
        characterise.params_keys(channels)


def test_params_of_the_long_channel_alone_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    required = characterise.params_keys(["long"])
    given = [entry for entry in entries() if entry[0] not in ("pulse_short", "pulse_24db")]
    characterise.write_params(path, given, "test", required)
    found = characterise.read_params(path, required)
    assert set(found) == set(required)
    assert found["pulse_long"] == pytest.approx(list(decaying_pulse()), rel=1e-8)
    with pytest.raises(ValueError, match="pulse_short"):
        characterise.read_params(path)
    with pytest.raises(ValueError, match="pulse_short"):
        characterise.write_params(path, given, "test")


def test_params_of_the_long_channel_still_need_its_pulse(tmp_path):
    required = characterise.params_keys(["long"])
    given = [entry for entry in entries() if not entry[0].startswith("pulse_")]
    with pytest.raises(ValueError, match="pulse_long"):
        characterise.write_params(tmp_path / "params.txt", given, "test", required)


def fake_blocks(monkeypatch, simulated):
    """Stands in for every simulation of characterise(), and lists the pulses asked for."""
    def pulse(bench, channel_name, stop, step):
        assert step == characterise.MODEL_PULSE_STEPS[channel_name.removeprefix("ch_")]
        assert stop == characterise.MODEL_PULSE_STOPS[channel_name.removeprefix("ch_")]
        simulated.append(channel_name)
        bench.mid, bench.vref = 0.52, 0.34
        samples = decaying_pulse()
        return T0 + 1e-12 * np.arange(samples.size), samples

    def laws(found):
        return {key: [(0.0, 0.0), (10.0, 7.5), (20.0, 44.7)] for key in characterise.LAW_KEYS}, {"p": (1.0, 1.0)}

    detector = {"idle": {"hold_mv": 300.0}, "pilot_p": [(20, 10.0)], "pilot_d": {0: [], 1: []},
                "settle_up": [5e-9], "reference": 12.0, "runs": {"idle": 4, "reference_r0_p0": 2}}
    monkeypatch.setattr(characterise, "ctle_ac", lambda bench: (-1.0, 6.5))
    monkeypatch.setattr(characterise, "pulse", pulse)
    monkeypatch.setattr(characterise, "sweep", lambda bench: {code: 1.953125e-12 * code for code in range(64)})
    def fake_detector(bench, shape=None):
        simulated.append(("detector", None if shape is None else len(shape)))
        return detector

    monkeypatch.setattr(characterise, "detector", fake_detector)
    monkeypatch.setattr(characterise, "laws", laws)


def fake_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    return characterise.Bench(header, tmp_path / "cells.spice", tmp_path, "tt", 0.7)


def test_characterise_simulates_and_writes_only_the_channels_asked_for(monkeypatch, tmp_path):
    simulated = []
    fake_blocks(monkeypatch, simulated)
    path = tmp_path / "params.txt"
    summary = characterise.characterise(fake_bench(tmp_path), path, "a test", out=io.StringIO(), channels=("long",))
    assert simulated == ["ch_long", ("detector", len(summary["pulses"]["long"][2]))]
    assert list(summary["pulses"]) == ["long"]
    assert "short_h1_h0" not in summary
    found = characterise.read_params(path, characterise.params_keys(["long"]))
    assert "pulse_short" not in found and "pulse_24db" not in found


def test_characterise_simulates_every_channel_by_default(monkeypatch, tmp_path):
    simulated = []
    fake_blocks(monkeypatch, simulated)
    path = tmp_path / "params.txt"
    summary = characterise.characterise(fake_bench(tmp_path), path, "a test", out=io.StringIO())
    assert simulated == ["ch_short", "ch_long", "ch_24db", ("detector", len(summary["pulses"]["long"][2]))]
    assert "short_h1_h0" in summary
    assert set(characterise.read_params(path)) == set(characterise.KEYS)
    out = io.StringIO()
    figures = characterise.report(summary, out)
    assert figures["detector_runs"] == 6
    assert "detector_runs = 6" in out.getvalue().splitlines()


def test_stage_records_its_cpu_seconds():
    out, record = io.StringIO(), {}
    with characterise.stage("pulse long", out=out, record=record):
        pass
    assert out.getvalue().splitlines()[0] == "characterise: pulse long ..."
    assert record["pulse long"] >= 0


# front-end ports
def test_training_ports_drive_the_threshold_code_lsb_first():
    ports = characterise.training_ports(5).split()
    assert ports[9] == "pk_q"
    assert ports[10:16] == ["0"] * 6
    assert ports[16:22] == ["vdd_pk", "0", "vdd_pk", "0", "0", "0"]
    assert ports[:9] == ["0"] * 9
    assert ports[22:] == ["0"] * 4


def test_training_ports_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        characterise.training_ports(64)
    with pytest.raises(ValueError):
        characterise.training_ports(-1)


def test_afe_instance_matches_the_rx_afe_ports():
    from laokeen import rlbench
    ports = rlbench.subckt_ports(characterise.spice_level("rx_afe").read_text(), "rx_afe")
    nodes = characterise.afe_instance("xafe").split()[1:-1]
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes))["th0"] == "0"
    assert dict(zip(ports, nodes))["vdd_pk"] == "vdd_pk"


def test_pilot_d_takes_the_pilot_p_law_on_a_scaled_peak_axis():
    law_p = [(0.0, 0.0), *((float(p), float(r)) for p, r in Table.base[1:])]
    points = [(20.0 / 0.85, 45.0), (30.0 / 0.85, 93.0)]
    found = {"pilot_p": law_p[1:], "pilot_d": {0: points, 1: points}}
    result, fits = characterise.laws(found, Table)
    assert fits["d0"][0] == 1.0
    assert fits["d0"][1] == pytest.approx(0.85, rel=2e-3)
    assert characterise.law_reading(result["law_d_0_0"], [10.0 / 0.85])[0] == pytest.approx(7.0, rel=1e-2)
    assert characterise.law_reading(result["law_d_0_0"], [50.0 / 0.85])[0] == pytest.approx(152.0, rel=1e-2)


def test_read_op_keeps_nodes_and_drops_branches_and_device_nodes():
    text = "padp = 6.0e-01\nxafe.mid = 5.18e-01\nvdd#branch = -1e-3\nn.xafe.xbias.n1#di = 3e-13\n\n"
    assert characterise.read_op(text) == {"padp": 0.6, "xafe.mid": 0.518}


@pytest.mark.parametrize("text", ["padp 0.6", "padp = nan", "padp = x"])
def test_read_op_refuses_garbled_lines(text):
    with pytest.raises(ValueError):
        characterise.read_op(text)


def test_check_pads_takes_the_divider_and_refuses_the_fallback_state():
    characterise.check_pads({"padp": 0.6, "padn": 0.6}, 0.7)
    with pytest.raises(ValueError):
        characterise.check_pads({"padp": 0.317, "padn": 0.317}, 0.7)
    with pytest.raises(ValueError):
        characterise.check_pads({"padp": 0.6, "padn": 0.317}, 0.7)
    with pytest.raises(ValueError):
        characterise.check_pads({"padp": 0.6}, 0.7)


def test_nodeset_holds_every_node_once():
    card = characterise.nodeset({"b": 0.25, "a": 0.5, "c": 1e-3}, per_line=2)
    assert card.splitlines() == [".nodeset v(a)=0.5 v(b)=0.25", "+ v(c)=0.001"]
    with pytest.raises(ValueError):
        characterise.nodeset({})


def test_operating_point_skips_plain_newton_and_checks_the_pads(monkeypatch, tmp_path):
    decks = []

    def ngspice(self, name, text):
        decks.append(text)
        pads = 0.7 * characterise.PAD_DIVIDER if len(decks) == 1 else 0.317
        (self.folder / "operating_point.txt").write_text(f"padp = {pads}\npadn = {pads}\nxafe.mid = 0.518\n")
        return ""

    monkeypatch.setattr(characterise.Bench, "ngspice", ngspice)
    bench = fake_bench(tmp_path)
    assert characterise.operating_point(bench)["xafe.mid"] == 0.518
    lines = decks[0].splitlines()
    assert lines.index(".option noopiter") < lines.index("op")
    assert characterise.operating_point(bench) is bench.op and len(decks) == 1
    with pytest.raises(ValueError, match="padp"):
        characterise.operating_point(fake_bench(tmp_path))


def test_the_shape_channel_keeps_the_fine_pulse_step():
    steps = characterise.MODEL_PULSE_STEPS
    assert set(steps) == set(characterise.CHANNELS) == set(characterise.MODEL_PULSE_STOPS)
    assert steps[characterise.SHAPE_CHANNEL] <= 4e-12
    assert all(step <= 6e-12 for step in steps.values())
    for name, stop in characterise.MODEL_PULSE_STOPS.items():
        assert stop <= characterise.PULSE_STOP
        assert (stop - characterise.T0) / characterise.UI >= characterise.TAIL_UI + 10
