"""Detector reading decode: tap voltage less baseline tap voltage, then the tt law with the die's reference."""

import bisect
import math

from laokeen import ladder_table

CODES = ladder_table.CODES
RANGES = (0, 1, 2)
POLARITIES = (0, 1)
# reference scales accepted, both bounds included
SCALE_WINDOW = (0.5, 2.0)


class OverRange(ValueError):
    """The reading sits at the top code, so it must be repeated in the next lower-gain range."""


def code_centre(code, taps=None):
    """Centre of the step that a successive-approximation code stands for, in volts of tap.

    Code c means the reading lies between tap c and tap c + 1.
    """
    taps = ladder_table.reading_taps() if taps is None else taps
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"reading code must be an integer, got {code!r}")
    if not 0 <= code < len(taps):
        raise ValueError(f"reading code {code} outside 0 to {len(taps) - 1}")
    if code == len(taps) - 1:
        raise OverRange(f"code {code} is the top code")
    return (taps[code] + taps[code + 1]) / 2


def invert(law, reading_mv):
    """Peak in mV whose reading the law gives, by linear interpolation between its points.

    The law is a sequence of (peak_mv, reading_mv) rising in both and starting at (0, 0).
    """
    points = sorted(law)
    if len(points) < 2 or points[0] != (0.0, 0.0):
        raise ValueError("a law needs at least two points and must start at (0, 0)")
    peaks = [peak for peak, _ in points]
    readings = [reading for _, reading in points]
    if any(b <= a for a, b in zip(readings, readings[1:])) or any(b <= a for a, b in zip(peaks, peaks[1:])):
        raise ValueError("the law does not rise monotonically")
    if not math.isfinite(reading_mv):
        raise ValueError(f"reading {reading_mv!r} is not finite")
    if reading_mv <= 0:
        return 0.0
    index = min(max(bisect.bisect_left(readings, reading_mv), 1), len(readings) - 1)
    (p1, r1), (p2, r2) = points[index - 1], points[index]
    return p1 + (reading_mv - r1) * (p2 - p1) / (r2 - r1)


def reference_scale(reference_mv, pol, table=None):
    """Scale of the peak axis from the die's reference reading, and whether the reference was accepted.

    The reading is the reference code less the baseline, in mV of tap, read in the table's reference range
    and polarity pol. The scale is the peak that the tt law gives for the reference's tt reading over the
    peak it gives for this reading. As in the logic (pk_decode), a reading at or below zero, an infinite
    one (the reference at the top code), or a scale outside SCALE_WINDOW is refused: the scale is then 1,
    so the tt law is used alone, and the second value is False. A reading that is not a number raises.
    """
    if table is None:
        from laokeen import pkdet_table as table
    if pol not in POLARITIES or isinstance(pol, bool):
        raise ValueError(f"polarity must be 0 or 1, got {pol!r}")
    if isinstance(reference_mv, bool) or not isinstance(reference_mv, (int, float)) or math.isnan(reference_mv):
        raise ValueError(f"reference reading {reference_mv!r} mV is not a number")
    reference_law = table.LAW[(table.REFERENCE_RANGE, pol)]
    due = invert(reference_law, table.REFERENCE[(table.REFERENCE_RANGE, pol)])
    if reference_mv <= 0 or math.isinf(reference_mv):
        return 1.0, False
    scale = due / invert(reference_law, reference_mv)
    low, high = SCALE_WINDOW
    if not low <= scale <= high:
        return 1.0, False
    return scale, True


def decode(code, baseline_code, rng, pol, reference_mv=None, table=None, taps=None):
    """Pilot peak in mV from a reading code and the baseline code read idle in the same range and polarity.

    The baseline is subtracted as tap voltage from tap voltage before the law is applied. With the die's
    reference reading the tt law is rescaled along the peak axis by reference_scale, so that the reference
    decodes to the peak it reads at tt. The ranges differ only by a capacitive divider ahead of the gain,
    so one reference range serves all three. A refused reference does not raise: the peak is decoded with
    scale 1, and reference_scale tells the caller that it was refused.
    """
    if table is None:
        from laokeen import pkdet_table as table
    if rng not in RANGES or isinstance(rng, bool):
        raise ValueError(f"range must be one of {RANGES}, got {rng!r}")
    if pol not in POLARITIES or isinstance(pol, bool):
        raise ValueError(f"polarity must be 0 or 1, got {pol!r}")
    if baseline_code == 0:
        raise ValueError("a baseline at code 0 may lie below the string, so the reading is a training failure")
    law = table.LAW[(rng, pol)]
    reading_mv = 1e3 * (code_centre(code, taps) - code_centre(baseline_code, taps))
    peak = invert(law, reading_mv)
    if reference_mv is None:
        return peak
    return peak * reference_scale(reference_mv, pol, table)[0]
