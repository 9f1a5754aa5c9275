from pathlib import Path

import numpy as np
import pytest

from laokeen.measure import compare_prbs, energy_per_bit, error_shares, eye, sample_words, serialise
from laokeen.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12
VDD = 0.7


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


# trapezoidal NRZ with known levels and edge timing
def nrz(symbols, amplitude=0.1, delay=3.3 * UI, half_edge=0.35, jitter=0.2, offsets=None):
    levels = amplitude * np.asarray(symbols, dtype=float)
    if offsets:
        for index, shift in offsets.items():
            levels[index] += shift
    times, values = [0.0], [levels[0]]
    for k in range(1, levels.size):
        if levels[k] == levels[k - 1]:
            continue
        centre = delay + (k + (jitter / 2 if k % 2 else -jitter / 2)) * UI
        times += [centre - half_edge * UI, centre + half_edge * UI]
        values += [levels[k - 1], levels[k]]
    times.append(delay + (levels.size + 10) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


SYMBOLS = 2 * prbs7(127) - 1


def measure(times, values, symbols=SYMBOLS, first=4, last=120):
    return eye(times, values, symbols, UI, 0.0, first, last, search=6, phases=128)


# wrdata reader
def test_wrdata_real_file():
    names = ["TIME", "v(a)", "v(xafe.outp)", "i(vctle)"]
    vectors = read_wrdata(CASES / "wrdata_rc.txt", names)
    assert list(vectors) == names
    assert vectors["TIME"].size == 66
    assert vectors["TIME"][-1] == pytest.approx(40e-12)
    assert vectors["v(a)"][-1] == pytest.approx(0.7)
    drop = vectors["v(a)"] - vectors["v(xafe.outp)"]
    assert np.allclose(vectors["i(vctle)"], -drop / 1e3, atol=1e-12)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = " time v(a) i(vsrc)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n"


def test_wrdata_small(tmp_path):
    vectors = read_wrdata(write(tmp_path, GOOD), ["v(A)", "i(vsrc)"])
    assert np.array_equal(vectors["v(A)"], [0.1, 0.2, 0.3])
    assert np.array_equal(vectors["i(vsrc)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " 0 0.1\n 1e-12 0.2\n",
    " time v(a) time i(vsrc)\n 0 0.1 0 1\n 1e-12 0.2 1e-12 1\n",
    GOOD + " 3e-12 0.4\n",
    GOOD + " 3e-12 0.4 -4e-3 7\n",
    GOOD + " 3e-12 0.4x -4e-3\n",
    GOOD + " 3e-12 nan -4e-3\n",
    GOOD + " 2e-12 0.4 -4e-3\n",
    GOOD + " 1e-12 0.4 -4e-3\n",
])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
    with pytest.raises(KeyError):
        read_wrdata(write(tmp_path, GOOD), ["v(a)", "v(b)"])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, GOOD), [])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, GOOD), "v(a)")


# word sampling
def clocked():
    time = np.arange(0, 1000e-12, 0.5e-12)
    clock = VDD / 2 * (1 - np.cos(2 * np.pi * time / 125e-12))
    first = np.where((time % 125e-12) < 62.5e-12, 0.0, VDD)
    second = np.where(time < 500e-12, VDD, 0.0)
    return time, clock, [first, second]


def test_sample_words_rise():
    time, clock, outputs = clocked()
    words = sample_words(time, clock, outputs, VDD, edge="rise")
    assert words.tolist() == [[0, 1]] * 4 + [[0, 0]] * 4


def test_sample_words_fall():
    time, clock, outputs = clocked()
    words = sample_words(time, clock, outputs, VDD, edge="fall")
    assert words.tolist() == [[1, 1]] * 4 + [[1, 0]] * 4


def test_sample_words_before():
    time, clock, outputs = clocked()
    late = time >= 100e-12
    words = sample_words(time[late], clock[late], [wave[late] for wave in outputs], VDD,
                         before=40e-12)
    assert words.tolist() == [[1, 1]] * 4 + [[1, 0]] * 3
    with pytest.raises(ValueError, match="before the data"):
        sample_words(time, clock, outputs, VDD, before=40e-12)


def test_sample_words_errors():
    time, clock, outputs = clocked()
    with pytest.raises(ValueError, match="undecided"):
        sample_words(time, clock, [np.full(time.size, VDD / 2)], VDD)
    with pytest.raises(ValueError, match="no rise"):
        sample_words(time, np.zeros(time.size), outputs, VDD)
    with pytest.raises(ValueError):
        sample_words(time, clock, outputs, VDD, edge="both")
    with pytest.raises(ValueError):
        sample_words(time, clock[:-1], outputs, VDD)
    with pytest.raises(ValueError):
        sample_words(time, clock, [outputs[0][:-1]], VDD)
    with pytest.raises(ValueError):
        sample_words(time, clock, [], VDD)
    with pytest.raises(ValueError):
        sample_words([], [], outputs, VDD)
    with pytest.raises(ValueError):
        sample_words(time, np.where(time > 5e-10, np.nan, clock), outputs, VDD)
    with pytest.raises(ValueError):
        sample_words(time, clock, outputs, 0.0)
    with pytest.raises(ValueError):
        sample_words(time[::-1], clock, outputs, VDD)


def test_serialise():
    words = np.array([[1, 0, 0], [0, 1, 1]])
    assert serialise(words).tolist() == [1, 0, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        serialise(np.zeros((0, 8)))
    with pytest.raises(ValueError):
        serialise([1, 0, 1])
    with pytest.raises(ValueError):
        serialise([[1, 2]])


# PRBS comparison
@pytest.mark.parametrize("lag", [0, 1, 37, 126])
def test_prbs_lag_and_errors(lag):
    sent = prbs7(127)
    received = sent[(np.arange(400) + lag) % 127].copy()
    assert compare_prbs(received, sent, 127) == (0, 400, lag)
    received[[5, 90, 91, 92, 93, 300]] ^= 1
    assert compare_prbs(received, sent, 127) == (6, 400, lag)


def test_prbs_inverted():
    sent = prbs7(127)
    errors, bits, _ = compare_prbs(1 - sent, sent, 127)
    assert bits == 127 and errors >= 63


def test_prbs_errors():
    sent = prbs7(127)
    with pytest.raises(ValueError, match="at least 127"):
        compare_prbs(sent[:100], sent, 127)
    with pytest.raises(ValueError):
        compare_prbs([], sent, 1)
    with pytest.raises(ValueError):
        compare_prbs(sent, [], 1)
    with pytest.raises(ValueError):
        compare_prbs(2 * sent - 1, sent, 1)
    with pytest.raises(ValueError):
        compare_prbs(sent, np.zeros(127), 1)
    with pytest.raises(ValueError):
        compare_prbs(sent, sent, 0)


# eye
def test_eye_known_opening():
    result = measure(*nrz(SYMBOLS))
    assert result.height == pytest.approx(0.2, rel=0.01)
    assert result.width == pytest.approx(0.8, abs=0.02)
    assert 3.3 + 0.45 - 1e-9 <= result.lag + result.phase <= 3.3 + 0.55 + 1e-9


def glitched(width):
    times, values = nrz(SYMBOLS, jitter=0.0, half_edge=0.3)
    grid = np.arange(times[0], times[-1], UI / 256)
    wave = np.interp(grid, times, values)
    index = np.floor((grid - 3.3 * UI) / UI).astype(int)
    phase = (grid - 3.3 * UI) / UI - index
    inside = (index >= 0) & (index < SYMBOLS.size) & (np.abs(phase - 0.5) < width / 2)
    wave[inside] += 0.05 * SYMBOLS[index[inside]]
    return grid, wave


def test_eye_aperture_ignores_narrow_glitch():
    grid, wave = glitched(0.04)
    assert measure(grid, wave).height == pytest.approx(0.3, rel=0.02)
    held = eye(grid, wave, SYMBOLS, UI, 0.0, 4, 120, search=6, phases=128, aperture=0.125)
    assert held.height == pytest.approx(0.2, rel=0.02)
    assert held.width == pytest.approx(measure(grid, wave).width, abs=0.02)


def test_eye_aperture_keeps_wide_opening():
    grid, wave = glitched(0.3)
    held = eye(grid, wave, SYMBOLS, UI, 0.0, 4, 120, search=6, phases=128, aperture=0.125)
    assert held.height == pytest.approx(0.3, rel=0.02)
    with pytest.raises(ValueError):
        eye(grid, wave, SYMBOLS, UI, 0.0, 4, 120, search=6, phases=128, aperture=1.5)


def test_eye_inverted_sign_closed():
    times, values = nrz(SYMBOLS)
    result = measure(times, -values)
    assert result.height < 0 and result.width == 0


def test_eye_amplitude_scales():
    result = measure(*nrz(SYMBOLS, amplitude=0.05))
    assert result.height == pytest.approx(0.1, rel=0.01)
    assert result.width == pytest.approx(0.8, abs=0.02)


def ones_and_zeros():
    ones = [k for k in range(10, 110) if SYMBOLS[k] > 0]
    zeros = [k for k in range(10, 110) if SYMBOLS[k] < 0]
    return ones, zeros


def test_eye_low_one():
    ones, _ = ones_and_zeros()
    assert measure(*nrz(SYMBOLS, offsets={ones[3]: -0.03})).height == pytest.approx(0.17, rel=1e-6)


def test_eye_high_zero():
    _, zeros = ones_and_zeros()
    assert measure(*nrz(SYMBOLS, offsets={zeros[3]: 0.05})).height == pytest.approx(0.15, rel=1e-6)


@pytest.mark.parametrize("early, late", [(-0.03, -0.06), (-0.06, -0.03)])
def test_eye_worst_one_either_order(early, late):
    ones, _ = ones_and_zeros()
    offsets = {ones[2]: early, ones[20]: late}
    assert measure(*nrz(SYMBOLS, offsets=offsets)).height == pytest.approx(0.14, rel=1e-6)


@pytest.mark.parametrize("early, late", [(0.02, 0.07), (0.07, 0.02)])
def test_eye_worst_zero_either_order(early, late):
    _, zeros = ones_and_zeros()
    offsets = {zeros[2]: early, zeros[20]: late}
    assert measure(*nrz(SYMBOLS, offsets=offsets)).height == pytest.approx(0.13, rel=1e-6)


def test_eye_window_excludes():
    _, zeros = ones_and_zeros()
    times, values = nrz(SYMBOLS, offsets={zeros[0]: 0.05})
    assert measure(times, values, first=zeros[0] + 1).height == pytest.approx(0.2, rel=1e-6)
    assert measure(times, values, first=zeros[0]).height == pytest.approx(0.15, rel=1e-6)


def test_eye_errors():
    times, values = nrz(SYMBOLS)
    with pytest.raises(ValueError):
        measure(times, values[:-1])
    with pytest.raises(ValueError):
        measure([], [])
    with pytest.raises(ValueError):
        measure(times, np.where(times > 1e-9, np.nan, values))
    with pytest.raises(ValueError, match="symbols"):
        measure(times, values, symbols=np.where(np.arange(127) == 50, 0, SYMBOLS))
    with pytest.raises(ValueError, match="both"):
        measure(times, values, symbols=np.ones(127))
    with pytest.raises(ValueError, match="first, last"):
        measure(times, values, last=127)
    with pytest.raises(ValueError, match="outside the waveform"):
        eye(times, values, SYMBOLS, UI, 0.0, 4, 120, search=40)
    with pytest.raises(ValueError, match="phases"):
        eye(times, values, SYMBOLS, UI, 0.0, 4, 120, search=6, phases=32)
    with pytest.raises(ValueError, match="ui"):
        eye(times, values, SYMBOLS, 0.0, 0.0, 4, 120, search=6)
    with pytest.raises(ValueError, match="end of the search"):
        eye(times, values, SYMBOLS, UI, 0.0, 4, 120, search=3)


# energy
def supply():
    time = np.linspace(0, 10e-9, 1001)
    ripple = 1e-3 * np.sin(2 * np.pi * time / 1e-9)
    return time, {"ctle": -2e-3 + ripple, "clock": np.full(time.size, -1e-3)}


def test_energy_known():
    time, currents = supply()
    total, power = energy_per_bit(time, currents, VDD, 2e-9, 8e-9, 16e9)
    assert power["ctle"] == pytest.approx(1.4, rel=1e-3)
    assert power["clock"] == pytest.approx(0.7, rel=1e-9)
    assert total == pytest.approx(2.1e-3 / 16e9 * 1e12, rel=1e-3)


def test_energy_window_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, -2e-3, -2e-3])
    _, power = energy_per_bit(time, {"ctle": current}, 1.0, 0.5e-9, 1.5e-9, 16e9)
    assert power["ctle"] == pytest.approx(1.75, rel=1e-9)


def test_energy_errors():
    time, currents = supply()
    with pytest.raises(ValueError, match="negative"):
        energy_per_bit(time, {"ctle": -currents["ctle"]}, VDD, 2e-9, 8e-9, 16e9)
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit(time, currents, VDD, 2e-9, 11e-9, 16e9)
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit(time, currents, VDD, 8e-9, 2e-9, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit(time, {}, VDD, 2e-9, 8e-9, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit(time, {"ctle": currents["ctle"][:-1]}, VDD, 2e-9, 8e-9, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit(time, {"ctle": np.full(time.size, np.nan)}, VDD, 2e-9, 8e-9, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit([], {"ctle": []}, VDD, 0, 1, 16e9)
    with pytest.raises(ValueError):
        energy_per_bit(time, currents, VDD, 2e-9, 8e-9, 0)


def test_error_shares_split_by_the_bit_sent():
    sent = [1, 1, 1, 1, 0, 0, 0, 0]
    errors = [1, 0, 1, 1, 0, 0, 1, 0]
    assert error_shares(sent, errors) == (0.75, 0.25)
    assert error_shares([0, 0, 1, 1], [1, 0, 0, 0]) == (0.0, 0.5)


def test_error_shares_refuse_unequal_or_one_sided_input():
    with pytest.raises(ValueError):
        error_shares([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        error_shares([1, 1, 1], [1, 0, 1])
    with pytest.raises(ValueError):
        error_shares([1, 0, 2], [1, 0, 1])
