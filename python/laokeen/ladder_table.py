"""Tap tables of the ladder's reading, threshold and reference strings."""

CODES = 64

# reading string: fine steps across the idle baseline, geometric above
READING_FINE_STEP = 2e-3
READING_FINE_BELOW = 8
READING_FINE_ABOVE = 12
READING_TOP = 0.128
READING_MAX_RATIO = 1.04

# the reading and reference taps scale with vref, whose tt value the tables assume
REFERENCE_VOLTAGE = 0.346
READING_CENTRE = 0.5

# threshold string: uniform steps over the half span from mid to vdd
THRESHOLD_STEPS = CODES - 1

# reference string: rfp - rfn of each rf code, code 0 being the rest level
REFERENCE_CODES = 16
REFERENCE_REST_CODE = 0
REFERENCE_SMALLEST = 14e-3
REFERENCE_RATIO = 1.25
REFERENCE_AMPLITUDES = tuple(0.0 if code == REFERENCE_REST_CODE else REFERENCE_SMALLEST * REFERENCE_RATIO ** (code - 1)
                             for code in range(REFERENCE_CODES))
REFERENCE_CENTRE = 0.5


def geometric_ratio():
    last_fine = READING_FINE_ABOVE * READING_FINE_STEP
    count = CODES - 1 - READING_FINE_BELOW - READING_FINE_ABOVE
    return (READING_TOP / last_fine) ** (1 / count)


def reading_taps():
    """Differential reading tap rdp - rdn of every code, in volts at the tt vref."""
    taps = [(index - READING_FINE_BELOW) * READING_FINE_STEP
            for index in range(READING_FINE_BELOW + READING_FINE_ABOVE + 1)]
    ratio = geometric_ratio()
    while len(taps) < CODES:
        taps.append(taps[-1] * ratio)
    return taps


def largest_step_ratio(taps):
    """Largest ratio of a tap to the one below it above the fine segment."""
    first = READING_FINE_BELOW + READING_FINE_ABOVE
    taps = list(taps)
    if len(taps) != CODES or any(tap <= 0 for tap in taps[first:]):
        raise ValueError(f"expected {CODES} taps, positive from code {first}")
    return max(high / low for low, high in zip(taps[first:], taps[first + 1:]))


def reading_nodes():
    """rdp and rdn of every code as fractions of the buffered vref."""
    centre = READING_CENTRE * REFERENCE_VOLTAGE
    return [((centre + tap / 2) / REFERENCE_VOLTAGE, (centre - tap / 2) / REFERENCE_VOLTAGE)
            for tap in reading_taps()]


def reference_nodes():
    """rfp and rfn of every rf code as fractions of the buffered vref, symmetric about the rest tap."""
    return [(REFERENCE_CENTRE + amplitude / 2 / REFERENCE_VOLTAGE, REFERENCE_CENTRE - amplitude / 2 / REFERENCE_VOLTAGE)
            for amplitude in REFERENCE_AMPLITUDES]


def threshold_fractions():
    """thp - thn of every code as a fraction of 2 (vdd - mid)."""
    return [code / THRESHOLD_STEPS for code in range(CODES)]


def threshold_taps(vdd, mid):
    return [2 * (vdd - mid) * fraction for fraction in threshold_fractions()]


def check_reference():
    """Raises where a constant breaks a rule of the reference string."""
    amplitudes = REFERENCE_AMPLITUDES
    if len(amplitudes) != REFERENCE_CODES or amplitudes[REFERENCE_REST_CODE] != 0:
        raise ValueError(f"the reference needs {REFERENCE_CODES} amplitudes with zero at the rest code")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise ValueError("reference amplitudes do not rise with the code")
    for high, low in reference_nodes():
        if not 0 < low <= high < 1:
            raise ValueError("a reference tap falls outside the buffered vref")
    return amplitudes


def check():
    """Raises where a constant breaks a rule of the reading string."""
    if READING_FINE_BELOW < 8:
        raise ValueError(f"{READING_FINE_BELOW} fine steps below zero, at least 8 are needed")
    if READING_FINE_STEP <= 0 or READING_FINE_ABOVE < 1:
        raise ValueError("the fine segment needs a positive step and at least one step above zero")
    if CODES - 1 - READING_FINE_BELOW - READING_FINE_ABOVE < 1:
        raise ValueError("the fine segment leaves no geometric taps")
    ratio = geometric_ratio()
    taps = reading_taps()
    if not 1 < ratio <= READING_MAX_RATIO:
        raise ValueError(f"geometric ratio {ratio:.4f} is outside (1, {READING_MAX_RATIO}]")
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise ValueError("reading taps do not rise with the code")
    for high, low in reading_nodes():
        if not 0 < low < 1 or not 0 < high < 1:
            raise ValueError("a reading tap falls outside the buffered vref")
    check_reference()
    return taps
