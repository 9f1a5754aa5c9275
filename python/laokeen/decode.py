"""Detector reading decode through the die's own calibration tables."""

import bisect
import math

from laokeen import ladder_table

RANGES = (0, 1, 2)
POLARITIES = (0, 1)
PATTERNS = ("pilot_p", "pilot_d")
CONVERSIONS = 4
REFERENCE_CODES = ladder_table.REFERENCE_CODES
SATURATION = 0.5


class BaselineFailure(ValueError):
    """A baseline at the bottom or top code, which fails training."""


class AboveRange(Exception):
    """A reading at the top code or above the largest amplitude calibrated in its range."""

    def __init__(self, message, next_range):
        super().__init__(message)
        self.next_range = next_range


class ReadAgain(AboveRange):
    """The reading must be taken again in next_range."""


class OverRange(AboveRange):
    """Above the lowest-gain range, so larger than any reading in range."""


def reference_amplitude(code):
    """Nominal rfp - rfn of a reference amplitude code, in mV."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < REFERENCE_CODES:
        raise ValueError(f"reference code must be an integer from 0 to {REFERENCE_CODES - 1}, got {code!r}")
    return 1e3 * ladder_table.REFERENCE_AMPLITUDES[code]


def check_codes(codes, taps):
    if isinstance(codes, (str, bytes)) or not hasattr(codes, "__len__") or len(codes) != CONVERSIONS:
        raise ValueError(f"a reading is {CONVERSIONS} conversions, got {codes!r}")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(taps):
            raise ValueError(f"reading code {code!r} is not an integer from 0 to {len(taps) - 1}")
    return tuple(codes)


def centre(codes, taps):
    """Mean of the step centres of the conversions, in V of tap. Code c lies between tap c and tap c + 1."""
    return sum((taps[code] + taps[code + 1]) / 2 for code in codes) / len(codes)


def difference(codes, baseline_codes, taps=None):
    """Reading less baseline in mV of tap, or None where a conversion sat at the top code."""
    taps = ladder_table.reading_taps() if taps is None else taps
    codes, baseline_codes = check_codes(codes, taps), check_codes(baseline_codes, taps)
    top = len(taps) - 1
    if any(code in (0, top) for code in baseline_codes):
        raise BaselineFailure(f"baseline conversions {baseline_codes} reach the bottom or top code")
    if top in codes:
        return None
    return 1e3 * (centre(codes, taps) - centre(baseline_codes, taps))


def check_table(points):
    """The table's points as floats, raising unless the amplitude and the reading both rise from above zero."""
    try:
        points = tuple((float(amplitude), float(reading)) for amplitude, reading in points)
    except (TypeError, ValueError) as error:
        raise ValueError(f"garbled calibration table {points!r}") from error
    if not points:
        raise ValueError("an empty calibration table")
    if not all(math.isfinite(value) for point in points for value in point):
        raise ValueError("a calibration point is not finite")
    rows = ((0.0, 0.0),) + points
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(rows, rows[1:])):
        raise ValueError("calibration table does not rise: "
                         + ", ".join(f"{amplitude:.1f} mV reads {reading:.2f} mV" for amplitude, reading in points))
    return points


def usable(points):
    """The leading points, in rising amplitude, that a calibration table keeps.

    The table ends before the first point at the top code (a reading of None), and before the first whose
    reading rises by less than half of its share of the amplitude step, because there the hold saturates
    below the top code and the range can no longer tell readings apart.
    """
    points = list(points)
    amplitudes = [amplitude for amplitude, _ in points]
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise ValueError(f"calibration amplitudes {amplitudes} do not rise")
    rows = []
    for amplitude, reading in points:
        if reading is None:
            break
        if rows:
            last_amplitude, last_reading = rows[-1]
            if reading - last_reading < SATURATION * last_reading * (amplitude / last_amplitude - 1):
                break
        rows.append((amplitude, reading))
    return rows


def calibration(points):
    """Table of (amplitude, reading) from points in rising amplitude, a reading of None at the top code."""
    return check_table(usable(points))


def calibrate(readings, baseline_codes, taps=None):
    """Table from reference readings taken in rising amplitude, as (amplitude_mv, codes) pairs."""
    return calibration([(amplitude, difference(codes, baseline_codes, taps)) for amplitude, codes in readings])


def interpolate(points, reading_mv):
    """Amplitude whose reading matches, linear between points and towards (0, 0) below the first."""
    rows = ((0.0, 0.0),) + points
    readings = [reading for _, reading in rows]
    index = min(max(bisect.bisect_left(readings, reading_mv), 1), len(rows) - 1)
    (a1, r1), (a2, r2) = rows[index - 1], rows[index]
    return a1 + (reading_mv - r1) * (a2 - a1) / (r2 - r1)


def above(rng, why):
    if rng == RANGES[-1]:
        return OverRange(f"{why} in range {rng}, the last: over range", None)
    return ReadAgain(f"{why} in range {rng}: read again in range {rng + 1}", rng + 1)


def decode(codes, baseline_codes, rng, pol, pattern, tables, taps=None):
    """Pilot peak in mV from four conversions and the four of the idle baseline in the same range and polarity.

    tables maps (range, polarity, pattern) to the die's calibration points. A reading at or under its
    baseline is no pilot and decodes to 0.
    """
    if isinstance(rng, bool) or rng not in RANGES:
        raise ValueError(f"range must be one of {RANGES}, got {rng!r}")
    if isinstance(pol, bool) or pol not in POLARITIES:
        raise ValueError(f"polarity must be 0 or 1, got {pol!r}")
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {PATTERNS}, got {pattern!r}")
    reading = difference(codes, baseline_codes, taps)
    if reading is None:
        raise above(rng, "a conversion at the top code")

    if (rng, pol, pattern) not in tables:
        raise ValueError(f"range {rng}, polarity {pol}, {pattern} has no calibration table")
    points = check_table(tables[(rng, pol, pattern)])
    if reading > points[-1][1]:
        raise above(rng, f"{reading:.2f} mV above the table's top of {points[-1][1]:.2f} mV")
    if reading <= 0:
        return 0.0
    return interpolate(points, reading)
