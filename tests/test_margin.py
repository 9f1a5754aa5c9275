import math

import numpy as np
import pytest
from scipy.stats import norm

from laokeen import characterise, margin, modelrun, tx

UI = margin.UI
T0 = margin.T0
DELAY = 700e-12
AMPLITUDE = 0.1
RAMP = tx.EDGE_2080 / 0.6
HEIGHT = 0.08
CODE = 5
PARAMS = margin.Path(__file__).parent / "cases" / "model_tt.params"


def nrz(levels, delay=DELAY, amplitude=AMPLITUDE):
    """Ideal NRZ whose symbol k is flat from launch + k UI + delay, with linear edges centred on the boundaries."""
    points = tx.waveform(levels, t0=T0 + delay, amplitude=amplitude)
    points.append((T0 + delay + (len(levels) + 2) * UI, points[-1][1]))
    time, wave = map(np.array, zip(*points))
    return time, wave


def expected_opening(delays, delay=DELAY):
    inside = np.minimum(delays - delay, delay + UI - delays)
    return 2 * AMPLITUDE * np.clip(2 * inside / RAMP, -1, 1)


SYMBOLS = tx.pattern("prbs7", 200)


# opening of a known eye

def test_opening_of_ideal_nrz():
    time, wave = nrz(SYMBOLS)
    delays = DELAY + UI * np.linspace(-0.6, 1.6, 221)
    found = margin.opening(time, wave, SYMBOLS, delays, 12, 180)
    assert found == pytest.approx(expected_opening(delays), abs=1e-9)
    centre = margin.opening(time, wave, SYMBOLS, [DELAY + UI / 2, DELAY + UI], 12, 180)
    assert centre[0] == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert centre[1] == pytest.approx(0, abs=1e-9)


def test_opening_of_inverted_nrz_is_closed():
    time, wave = nrz(SYMBOLS)
    found = margin.opening(time, -wave, SYMBOLS, [DELAY + UI / 2, DELAY + UI / 3], 12, 180)
    assert found == pytest.approx([-2 * AMPLITUDE, -2 * AMPLITUDE], abs=1e-9)


@pytest.mark.parametrize("which", [0, -1])
def test_opening_takes_the_weakest_one_and_zero(which):
    levels = np.array(SYMBOLS, dtype=float)
    ones = np.flatnonzero(levels[12:181] > 0) + 12
    zeros = np.flatnonzero(levels[12:181] < 0) + 12
    levels[ones[which]] = 0.6
    levels[zeros[-1 - which]] = -0.7
    time, wave = nrz(list(levels))
    found = margin.opening(time, wave, SYMBOLS, [DELAY + UI / 2], 12, 180)
    assert found[0] == pytest.approx(AMPLITUDE * (0.6 + 0.7), abs=1e-9)


def test_held_ignores_a_narrow_spike_and_spreads_a_dip():
    values = np.full(100, 1.0)
    values[50] = 3.0
    values[20] = -1.0
    result = margin.held(values, phases=64, aperture=0.125)
    assert result[50] == 1.0
    assert np.all(result[16:25] == -1.0) and result[15] == 1.0 and result[25] == 1.0


def test_crossings_of_a_triangle():
    delays = np.linspace(-1, 1, 201)
    values = 0.2 - np.abs(delays - 0.1)
    left, right = margin.crossings(delays, values, 0.0)
    assert left == pytest.approx(-0.1, abs=1e-9) and right == pytest.approx(0.3, abs=1e-9)
    left, right = margin.crossings(delays, values, 0.1, level=0.1)
    assert left == pytest.approx(0.0, abs=1e-9) and right == pytest.approx(0.2, abs=1e-9)


def test_crossings_raise_when_the_scan_stays_open():
    delays = np.linspace(-1, 1, 201)
    with pytest.raises(ValueError):
        margin.crossings(delays, 2 - np.abs(delays), 0.0)
    with pytest.raises(ValueError):
        margin.crossings(delays, -np.abs(delays), 0.0)


# the model's eye from a pulse

def rectangle(cursors, delay=DELAY, dt=1e-12, count=3301):
    time = dt * np.arange(count)
    pulse = np.zeros(count)
    for k, value in enumerate(cursors):
        pulse[(time >= delay + k * UI) & (time < delay + (k + 1) * UI)] = value
    return pulse


@pytest.mark.parametrize("pre, post", [(-1, -4), (0, -4), (-4, 0), (0, 3)])
def test_pattern_values_against_cursors(pre, post):
    symbols, levels = margin.prbs_levels(pre, post)
    main = 32 - abs(pre) - abs(post)
    a = np.array(tx.pattern("prbs7", 127))
    by_hand = (pre * np.roll(a, -1) + main * a + post * np.roll(a, 1)) / 32
    assert levels == pytest.approx(by_hand) and symbols == pytest.approx(a)

    pulse = rectangle([HEIGHT, 0.3 * HEIGHT])
    values = margin.pattern_values(pulse, 1e-12, levels, np.array([DELAY + UI / 2]))
    assert values[0] == pytest.approx(HEIGHT * (by_hand + 0.3 * np.roll(by_hand, 1)), abs=1e-12)


def test_pattern_opening_of_a_rectangle():
    symbols, levels = margin.prbs_levels(-1, -4)
    values = margin.pattern_values(rectangle([HEIGHT]), 1e-12, levels, DELAY + UI * np.array([0.5, -0.5, 1.5]))
    found = margin.pattern_opening(values, symbols)
    assert found[0] == pytest.approx(2 * HEIGHT * 22 / 32, abs=1e-12)
    assert found[1] < -HEIGHT and found[2] < -HEIGHT


def test_pattern_values_refuse_a_pulse_past_the_period():
    with pytest.raises(ValueError):
        margin.pattern_values(np.ones(9000), 1e-12, np.ones(127), np.array([0.0]))


# error-rate estimate

def test_error_rate_from_noise_and_offsets():
    values = np.array([[5e-3, -5e-3]])
    rate = margin.error_rate(values, np.zeros_like(values), [1, -1], [0.0], 1e-3, 0.0)
    assert rate[0] == pytest.approx(math.log10(norm.sf(5)), abs=1e-6)
    rate = margin.error_rate(values, np.zeros_like(values), [1, -1], [2e-3, -2e-3], 1e-3, 0.0)
    assert rate[0] == pytest.approx(math.log10((norm.sf(7) + norm.sf(3)) / 2), abs=1e-6)


def test_error_rate_from_jitter_through_the_slope():
    values = np.array([[5e-3, -5e-3]])
    slopes = np.array([[2.5e9, -2.5e9]])
    rate = margin.error_rate(values, slopes, [1, -1], [0.0], 0.0, 1e-12)
    assert rate[0] == pytest.approx(math.log10(norm.sf(2)), abs=1e-6)


def test_error_rate_counts_a_wrong_sign():
    values = np.array([[-5e-3, -5e-3]])
    rate = margin.error_rate(values, np.zeros_like(values), [1, -1], [0.0], 1e-3, 0.0)
    assert rate[0] == pytest.approx(math.log10((norm.cdf(5) + norm.sf(5)) / 2), abs=1e-6)


def test_error_rate_needs_noise_or_jitter():
    values = np.array([[5e-3, -5e-3]])
    with pytest.raises(ValueError):
        margin.error_rate(values, np.zeros_like(values), [1, -1], [0.0], 0.0, 0.0)


# lane run folders

def write_params(path, **changes):
    values = characterise.read_params(PARAMS) | changes
    path.write_text("\n".join(" ".join([key, str(len(value)), *map(repr, map(float, value))])
                              for key, value in values.items()) + "\n")


def model_log(pre=-1, post=-4, code=CODE, offset=0.25, height=2e3 * HEIGHT * 22 / 32):
    figures = {"trained": 1, "locked": 1, "fail": 0, "lock_time_us": 11.5, "tap_pre": pre, "tap_post": post,
               "pi_code": code, "sample_offset_ps": offset, "threshold_code": 19, "status": 7171, "rp_mv": 111.3,
               "rp_code": 57, "rp_range": 1, "bits": 20000, "errors": 0, "slips": 0, "eye_height_mvppd": height,
               "eye_width_ui": 1.0}
    return "Vmodel_top +params=params.txt +channel=long +eye=1\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items())


@pytest.fixture
def run_folder(tmp_path):
    """A run folder with an ideal NRZ at the slicer input and a rectangular pulse in its params.

    The pulse is flat from DELAY to DELAY + UI with its peak in the middle, and code 5 samples there.
    """
    folder = tmp_path / "lane_tt"
    (folder / "model").mkdir(parents=True)
    (folder / "lane.sp").write_text("* whole lane, long channel, prbs7, pre -1/32, post -4/32, interpolator code 5, "
                                    "threshold code 19\n.end\n")
    (folder / "model" / "train_long.log").write_text(model_log())
    pulse = rectangle([HEIGHT])
    pulse[int(round((DELAY + UI / 2) / 1e-12))] += 1e-6
    delays = characterise.read_params(PARAMS)["pi_delay_ps"]
    delays[CODE] = 1e12 * (T0 + DELAY + UI / 2) % 125
    write_params(folder / "params.txt", pulse_long=list(pulse), pi_delay_ps=delays)
    time, wave = nrz(SYMBOLS)
    mid = 0.5
    lines = ["time v(xlane.xafe.outp) v(xlane.xafe.outn) v(ck2g)"]
    lines += [f"{t:.12e} {mid + v / 2:.12e} {mid - v / 2:.12e} 0" for t, v in zip(time, wave)]
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_analyse_a_known_run(run_folder):
    run = margin.read_run(run_folder)
    assert run.corner == "tt" and run.codes == {"tap_pre": -1, "tap_post": -4, "pi_code": 5, "threshold_code": 19}
    figures, curves = margin.analyse(run)
    assert figures["locked_delay_ps"] == pytest.approx(1e12 * (DELAY + UI / 2), abs=0.01)
    assert figures["schematic_locked_mvppd"] == pytest.approx(2e3 * AMPLITUDE, abs=0.01)
    assert figures["schematic_left_ui"] == pytest.approx(-0.5, abs=0.002)
    assert figures["schematic_right_ui"] == pytest.approx(0.5, abs=0.002)
    assert figures["schematic_locked_aperture_mvppd"] == pytest.approx(2e3 * AMPLITUDE, abs=0.01)
    assert figures["model_locked_mvppd"] == pytest.approx(2e3 * HEIGHT * 22 / 32, abs=0.01)
    assert figures["model_width_ui"] == pytest.approx(1.0, abs=0.05)
    assert 0.9 < figures["model_rate_width_ui"] < 1.0
    assert figures["model_log10_rate_locked"] < -100


def test_plot_is_written(run_folder, tmp_path):
    path = tmp_path / "margin.png"
    margin.main(["--run", str(run_folder), "--plot", str(path)])
    assert path.stat().st_size > 1000


def test_missing_folder_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        margin.read_run(tmp_path / "nothing")


def test_missing_waveform_raises(run_folder):
    (run_folder / "lane.txt").unlink()
    with pytest.raises(FileNotFoundError):
        margin.read_run(run_folder)


def test_garbled_deck_title_raises(run_folder):
    (run_folder / "lane.sp").write_text("* whole lane, long channel, prbs7, pre x/32\n")
    with pytest.raises(ValueError):
        margin.read_run(run_folder)


def test_garbled_waveform_raises(run_folder):
    path = run_folder / "lane.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        margin.read_run(run_folder)


def test_codes_that_disagree_with_the_model_raise(run_folder):
    (run_folder / "model" / "train_long.log").write_text(model_log(post=-5))
    with pytest.raises(ValueError):
        margin.read_run(run_folder)


def test_model_log_without_offset_raises(run_folder):
    log = run_folder / "model" / "train_long.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "sample_offset" not in line))
    with pytest.raises(modelrun.ModelError):
        margin.read_run(run_folder)


def test_locked_phase_off_the_model_raises(run_folder):
    (run_folder / "model" / "train_long.log").write_text(model_log(offset=5.0))
    with pytest.raises(ValueError):
        margin.analyse(margin.read_run(run_folder))


def test_model_eye_off_the_binary_raises(run_folder):
    (run_folder / "model" / "train_long.log").write_text(model_log(height=2e3 * HEIGHT * 22 / 32 * 1.05))
    with pytest.raises(ValueError):
        margin.analyse(margin.read_run(run_folder))


def test_closed_eye_has_no_width(run_folder):
    run = margin.read_run(run_folder)
    figures, _ = margin.analyse(run._replace(vdiff=-run.vdiff))
    assert figures["schematic_locked_mvppd"] == pytest.approx(-2e3 * AMPLITUDE, abs=0.01)
    assert figures["schematic_width_ui"] == 0.0
