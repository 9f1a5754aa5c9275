"""Interpolator code map: 64 codes, 16 per quadrant, one unit per step."""

CODES = 64
UNITS = 16
STEP_DEGREES = 360.0 / CODES


def controls(code):
    """Thermometer bits q[0..15] and the axis signs (si, sq) for one code.

    A set bit steers its unit to the Q pair, and each code up delays ck by one
    step.  A sign changes only on the step into a code where its axis carries
    no current, to avoid a glitch on a loaded pair.
    """
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an int, not {type(code).__name__}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    quadrant, position = divmod(code, UNITS)

    # (units on Q, si, sq) per quadrant
    if quadrant == 0:
        q_units, si, sq = position, 0, 0
    elif quadrant == 1:
        q_units, si, sq = UNITS - position, 1, 0
    elif quadrant == 2:
        q_units, si, sq = position, 1, 1
    else:
        q_units, si, sq = UNITS - position, 0, 1

    bits = [1 if unit < q_units else 0 for unit in range(UNITS)]
    return bits, si, sq


def weights(code):
    """Signed unit counts (I, Q) that a code puts on each axis."""
    bits, si, sq = controls(code)
    q_units = sum(bits)
    return (-1 if si else 1) * (UNITS - q_units), (-1 if sq else 1) * q_units
