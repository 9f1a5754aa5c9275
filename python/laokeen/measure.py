"""Bit decisions, PRBS errors, eye and energy from lane waveforms."""

from typing import NamedTuple

import numpy as np

MIN_PHASES = 64


class Eye(NamedTuple):
    height: float
    width: float
    lag: int
    phase: float


def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: expected a 1-D array of at least two samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} samples against {length} of time")
    return array


def _time(time):
    time = _series("time", time)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time: not strictly increasing")
    return time


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value}")
    return value


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: holds values other than 0 and 1")
    return array.astype(np.int8)


def crossings(time, wave, level, edge):
    """Interpolated times at which wave passes level, rising or falling."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    if edge == "rise":
        index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    else:
        raise ValueError(f"edge: expected 'rise' or 'fall', got {edge!r}")
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, clock, outputs, vdd, edge="rise", before=2e-12):
    """Words of 0/1 read from the outputs just before each clock edge.

    Row n holds the outputs at (edge n - before), one column per output.
    """
    time = _time(time)
    clock = _series("clock", clock, time.size)
    vdd = _positive("vdd", vdd)
    before = float(before)
    if not np.isfinite(before) or before < 0:
        raise ValueError(f"before: must be zero or positive, got {before}")
    if len(outputs) == 0:
        raise ValueError("outputs: no output given")
    outputs = [_series(f"output {column}", wave, time.size) for column, wave in enumerate(outputs)]

    edges = crossings(time, clock, vdd / 2, edge)
    if edges.size == 0:
        raise ValueError(f"clock: no {edge} crossing of vdd/2")
    instants = edges - before
    if instants[0] < time[0]:
        raise ValueError(f"clock: edge at {edges[0]:.4g} s is sampled before the data starts")

    words = np.empty((instants.size, len(outputs)), dtype=np.int8)
    for column, wave in enumerate(outputs):
        levels = np.interp(instants, time, wave)
        undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
        if np.any(undecided):
            at = instants[np.argmax(undecided)]
            raise ValueError(f"output {column}: undecided level at {at:.4g} s")
        words[:, column] = levels > vdd / 2
    return words


def serialise(words):
    """Bit stream of the words in order, column 0 first within each word."""
    words = np.asarray(words)
    if words.ndim != 2 or words.size == 0:
        raise ValueError("words: expected a non-empty 2-D array")
    return _bits("words", words.reshape(-1))


def compare_prbs(received, sent_period, min_bits):
    """Bit errors against the best rotation of the repeating sent sequence.

    Received bit k is compared with sent_period[(k + lag) % len(sent_period)].
    Returns (errors, bits, lag). Polarity is fixed, so an inverted stream
    counts as errors.
    """
    received = _bits("received", received)
    sent = _bits("sent_period", sent_period)
    if int(min_bits) < 1:
        raise ValueError(f"min_bits: must be at least 1, got {min_bits}")
    if received.size < min_bits:
        raise ValueError(f"received: {received.size} bits, at least {min_bits} needed")
    if np.all(sent == sent[0]):
        raise ValueError("sent_period: constant, so no alignment can be found")

    positions = np.arange(received.size)
    errors = [int(np.count_nonzero(received != sent[(positions + lag) % sent.size]))
              for lag in range(sent.size)]
    lag = int(np.argmin(errors))
    return errors[lag], int(received.size), lag


def error_shares(sent, errors):
    """Share of error-slicer ones among the bits sent as 1 and among those sent as 0.

    With the error threshold at the mean +1 level, about half the ones and none of the zeros read high.
    """
    sent = _bits("sent", sent)
    errors = _bits("errors", errors)
    if sent.size != errors.size:
        raise ValueError(f"errors: {errors.size} bits against {sent.size} sent")
    ones, zeros = sent == 1, sent == 0
    if not ones.any() or not zeros.any():
        raise ValueError("sent: needs both ones and zeros")
    return float(errors[ones].mean()), float(errors[zeros].mean())


def _crossing(position, opening, inner, outer):
    return position[inner] + (position[outer] - position[inner]) * opening[inner] / (
        opening[inner] - opening[outer])


def eye(time, vdiff, symbols, ui, start, first, last, search, phases=MIN_PHASES, aperture=0.0):
    """Inner eye opening of vdiff over symbols first to last (both included).

    Symbol k is sampled at start + (k + lag + phase) * ui for every whole lag
    from 0 to search and phases points of phase per UI. The opening at one
    delay is the lowest +1 sample minus the highest -1 sample, in volts
    peak-to-peak differential, so an open eye has a positive height and a
    closed one a negative height. The width is the span in UI around the best
    delay over which the opening stays above zero, and 0 for a closed eye.
    """
    time = _time(time)
    vdiff = _series("vdiff", vdiff, time.size)
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.abs(symbols) == 1):
        raise ValueError("symbols: expected a non-empty 1-D array of +1 and -1")
    ui = _positive("ui", ui)
    start = float(start)
    first, last, search, phases = int(first), int(last), int(search), int(phases)
    if not 0 <= first <= last < symbols.size:
        raise ValueError(f"first, last: {first}, {last} outside 0 to {symbols.size - 1}")
    if search < 0:
        raise ValueError(f"search: must be zero or positive, got {search}")
    if phases < MIN_PHASES:
        raise ValueError(f"phases: at least {MIN_PHASES} per UI, got {phases}")
    aperture = float(aperture)
    if not 0 <= aperture < 1:
        raise ValueError(f"aperture: from 0 to under 1 UI, got {aperture}")

    window = symbols[first:last + 1]
    ones = window > 0
    if ones.all() or not ones.any():
        raise ValueError("symbols: the window needs both +1 and -1 symbols")

    # opening over every delay
    delay = np.arange((search + 1) * phases) / phases
    instants = start + (np.arange(first, last + 1)[None, :] + delay[:, None]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"search: samples from {instants.min():.4g} to {instants.max():.4g} s "
                         f"fall outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    samples = np.interp(instants.ravel(), time, vdiff).reshape(instants.shape)
    opening = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)

    # least opening within the aperture
    half = int(round(aperture * phases / 2))
    padded = np.pad(opening, half, mode="edge")
    held = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1).min(axis=1)

    best = int(np.argmax(held))
    height = float(held[best])
    lag, phase = divmod(best, phases)
    if height <= 0:
        return Eye(height, 0.0, lag, phase / phases)

    # width between the zero crossings either side
    closed = np.flatnonzero(opening <= 0)
    below = closed[closed < best]
    above = closed[closed > best]
    if below.size == 0 or above.size == 0:
        raise ValueError("search: the eye is still open at the end of the search range")
    left = _crossing(delay, opening, below[-1] + 1, below[-1])
    right = _crossing(delay, opening, above[0] - 1, above[0])
    return Eye(height, float(right - left), lag, phase / phases)


def energy_per_bit(time, currents, vdd, start, stop, bit_rate, tolerance=1e-6):
    """Energy per bit in pJ and the mean power of each supply group in mW.

    currents maps a group to the ngspice current of its supply source, which
    is negative while the source delivers power. Power is averaged over
    start to stop by trapezoidal integration. A group whose mean power is
    below -tolerance (in W) raises, as it points to a sign error.
    """
    time = _time(time)
    vdd = _positive("vdd", vdd)
    bit_rate = _positive("bit_rate", bit_rate)
    start, stop = float(start), float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty or outside "
                         f"the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    if not currents:
        raise ValueError("currents: no supply group given")

    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    power = {}
    for group, current in currents.items():
        current = _series(f"current {group}", current, time.size)
        drawn = -vdd * np.interp(instants, time, current)
        mean = np.trapezoid(drawn, instants) / (stop - start)
        if mean < -tolerance:
            raise ValueError(f"current {group}: mean power {mean * 1e3:.4g} mW is negative "
                             "(the supply source current should be negative when it delivers power)")
        power[group] = mean * 1e3

    return sum(power.values()) * 1e-3 / bit_rate * 1e12, power
