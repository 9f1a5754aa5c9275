import math

import pytest

from laokeen.picode import CODES, UNITS, controls, weights


def expected_q_units(code):
    quadrant, position = divmod(code, UNITS)
    return position if quadrant in (0, 2) else UNITS - position


@pytest.mark.parametrize("code", range(CODES))
def test_thermometer_count(code):
    bits, si, sq = controls(code)
    assert len(bits) == UNITS
    assert sum(bits) == expected_q_units(code)
    assert bits == sorted(bits, reverse=True)
    assert si in (0, 1) and sq in (0, 1)


def test_quadrant_signs():
    assert [controls(code)[1:] for code in (0, 16, 32, 48)] == [(0, 0), (1, 0), (1, 1), (0, 1)]
    assert weights(8) == (8, 8)
    assert weights(24) == (-8, 8)
    assert weights(40) == (-8, -8)
    assert weights(56) == (8, -8)


@pytest.mark.parametrize("code", range(CODES))
def test_adjacent_codes_move_one_unit(code):
    following = (code + 1) % CODES
    bits, si, sq = controls(code)
    next_bits, next_si, next_sq = controls(following)
    assert sum(a != b for a, b in zip(bits, next_bits)) == 1

    # a sign may change only where its axis carries no current
    i_weight, q_weight = weights(code)
    next_i, next_q = weights(following)
    if si != next_si:
        assert following % UNITS == 0 and next_i == 0
    if sq != next_sq:
        assert following % UNITS == 0 and next_q == 0
    assert (si != next_si) + (sq != next_sq) <= 1


def test_ideal_phase_advances_every_code():
    phases = [math.degrees(math.atan2(*reversed(weights(code)))) % 360 for code in range(CODES)]
    for code in range(CODES):
        step = (phases[(code + 1) % CODES] - phases[code]) % 360
        assert 3.0 < step < 8.0


@pytest.mark.parametrize("code", [-1, 64, 100])
def test_out_of_range_raises(code):
    with pytest.raises(ValueError):
        controls(code)


@pytest.mark.parametrize("code", [1.0, "3", None, True])
def test_non_integer_raises(code):
    with pytest.raises(TypeError):
        controls(code)
