import math

import pytest

from laokeen import decode, ladder_table

# 2 mV steps from -16 mV, so code c is centred on 2c - 15 mV and the baseline on 5 mV
TAPS = [(2 * code - 16) * 1e-3 for code in range(64)]
BASE = (10, 10, 10, 10)
CURVED = ((10.0, 30.0), (20.0, 50.0), (40.0, 70.0))
LINEAR = ((10.0, 20.0), (20.0, 40.0), (40.0, 80.0))
TABLES = {(0, 0, "pilot_p"): CURVED, (0, 0, "pilot_d"): LINEAR,
          (0, 1, "pilot_p"): ((10.0, 10.0), (20.0, 20.0), (40.0, 40.0)),
          (1, 0, "pilot_p"): ((40.0, 32.0), (80.0, 64.0), (125.0, 80.0)),
          (2, 0, "pilot_p"): ((125.0, 40.0), (311.0, 90.0))}


def codes_for(reading_mv, baseline=BASE):
    """Four codes whose mean reads reading_mv above the baseline on TAPS, to the nearest 0.5 mV."""
    total = round(2 * reading_mv + sum(baseline))
    return tuple(total // 4 + (index < total % 4) for index in range(4))


def peak(reading_mv, rng=0, pol=0, pattern="pilot_p", tables=TABLES, baseline=BASE):
    return decode.decode(codes_for(reading_mv, baseline), baseline, rng, pol, pattern, tables, TAPS)


# readings

def test_four_conversions_take_the_mean_of_their_step_centres():
    assert decode.difference((20, 20, 21, 21), BASE, TAPS) == pytest.approx(21.0)
    assert decode.difference((20, 21, 21, 21), (10, 10, 10, 11), TAPS) == pytest.approx(21.0)
    assert decode.difference((20, 20, 20, 21), BASE, TAPS) == pytest.approx(20.5)


def test_baseline_is_subtracted_tap_from_tap():
    assert decode.difference((40,) * 4, (30,) * 4, TAPS) == pytest.approx(20.0)
    # a baseline below zero volts is subtracted the same way
    assert decode.difference((12,) * 4, (2,) * 4, TAPS) == pytest.approx(20.0)


def test_top_code_reading_has_no_difference():
    assert decode.difference((40, 40, 63, 40), BASE, TAPS) is None


@pytest.mark.parametrize("baseline", [(0, 10, 10, 10), (10, 10, 10, 63), (0, 0, 0, 0)])
def test_baseline_at_the_bottom_or_top_code_fails(baseline):
    with pytest.raises(decode.BaselineFailure):
        decode.difference((30,) * 4, baseline, TAPS)


@pytest.mark.parametrize("codes", [(30, 30, 30), (30,) * 5, (30, 30, 30, 64), (30, 30, 30, -1),
                                   (30, 30, 30, 2.5), (30, 30, 30, True), "3030", None, 30])
def test_garbled_conversions_fail(codes):
    with pytest.raises(ValueError):
        decode.difference(codes, BASE, TAPS)
    with pytest.raises(ValueError):
        decode.difference(BASE, codes, TAPS)


# decode

def test_known_answer_on_a_curved_table():
    assert peak(40.0) == pytest.approx(15.0)
    assert peak(60.0) == pytest.approx(30.0)
    assert peak(70.0) == pytest.approx(40.0)


def test_below_the_first_point_goes_towards_zero():
    assert peak(15.0) == pytest.approx(5.0)


def test_twice_the_reading_is_twice_the_peak_on_a_straight_table():
    assert peak(24.0, pattern="pilot_d") == pytest.approx(12.0)
    assert peak(48.0, pattern="pilot_d") == pytest.approx(24.0)


def test_reading_under_its_baseline_is_no_pilot():
    assert peak(-6.0) == 0.0
    assert peak(0.0) == 0.0


def test_baseline_moves_the_result_the_right_way():
    high = (20,) * 4
    assert decode.decode((40,) * 4, high, 0, 0, "pilot_d", TABLES, TAPS) == pytest.approx(20.0)
    assert decode.decode((40,) * 4, BASE, 0, 0, "pilot_d", TABLES, TAPS) == pytest.approx(30.0)


def test_each_polarity_and_pattern_uses_its_own_table():
    assert peak(30.0, pol=1) == pytest.approx(30.0)
    assert peak(30.0, pol=0) == pytest.approx(10.0)
    assert peak(30.0, pattern="pilot_d") == pytest.approx(15.0)


def test_reading_between_two_ranges_is_read_again_in_the_next():
    with pytest.raises(decode.ReadAgain) as raised:
        peak(72.0)
    assert raised.value.next_range == 1
    assert peak(72.0, rng=1) == pytest.approx(102.5)
    with pytest.raises(decode.ReadAgain) as raised:
        peak(81.0, rng=1)
    assert raised.value.next_range == 2
    assert peak(81.0, rng=2) == pytest.approx(125.0 + 41.0 * 186.0 / 50.0)


def test_above_the_last_range_is_over_range():
    with pytest.raises(decode.OverRange) as raised:
        peak(95.0, rng=2)
    assert raised.value.next_range is None
    assert not isinstance(raised.value, decode.ReadAgain)


def test_a_top_code_is_read_again_even_under_the_table_top():
    with pytest.raises(decode.ReadAgain):
        decode.decode((30, 30, 30, 63), BASE, 0, 0, "pilot_p", TABLES, TAPS)
    with pytest.raises(decode.OverRange):
        decode.decode((30, 30, 30, 63), BASE, 2, 0, "pilot_p", TABLES, TAPS)


def test_a_top_code_needs_no_table():
    with pytest.raises(decode.ReadAgain):
        decode.decode((30, 30, 30, 63), BASE, 1, 1, "pilot_d", TABLES, TAPS)


@pytest.mark.parametrize("rng, pol, pattern", [(1, 1, "pilot_p"), (0, 0, "idle"), (3, 0, "pilot_p"),
                                               (0, 2, "pilot_p"), (True, 0, "pilot_p"), (None, 0, "pilot_p")])
def test_missing_table_or_bad_selection_fails(rng, pol, pattern):
    with pytest.raises(ValueError):
        decode.decode((30,) * 4, BASE, rng, pol, pattern, TABLES, TAPS)


@pytest.mark.parametrize("points", [(), None, ((10.0,),), ((10.0, "x"),), ((10.0, math.nan),),
                                    ((10.0, 20.0), (math.inf, 40.0)), "10,20"])
def test_garbled_table_fails(points):
    with pytest.raises(ValueError):
        peak(15.0, tables={(0, 0, "pilot_p"): points})


@pytest.mark.parametrize("points", [((10.0, 20.0), (20.0, 18.0)), ((10.0, 20.0), (20.0, 20.0)),
                                    ((10.0, 20.0), (10.0, 30.0)), ((20.0, 40.0), (10.0, 20.0)),
                                    ((10.0, 0.0), (20.0, 20.0)), ((10.0, -2.0), (20.0, 20.0)),
                                    ((0.0, 5.0), (20.0, 20.0))])
def test_table_that_does_not_rise_fails(points):
    with pytest.raises(ValueError, match="does not rise"):
        peak(15.0, tables={(0, 0, "pilot_p"): points})


# calibration

def flat(points):
    return [value for point in points for value in point]


def test_calibration_points_from_conversions():
    readings = [(14.0, (24, 24, 24, 25)), (17.5, (30, 30, 30, 30)), (21.875, (34, 34, 33, 34))]
    assert flat(decode.calibrate(readings, BASE, TAPS)) == pytest.approx([14.0, 28.5, 17.5, 40.0, 21.875, 47.5])


def test_calibration_ends_before_the_first_top_code():
    readings = [(14.0, (24,) * 4), (17.5, (30,) * 4), (21.875, (63, 54, 54, 54)), (27.34, (60,) * 4)]
    assert flat(decode.calibrate(readings, BASE, TAPS)) == pytest.approx([14.0, 28.0, 17.5, 40.0])


def test_calibration_ends_where_the_hold_saturates():
    # 28 to 40 mV is its share of the 1.25 step, 40 to 43 mV less than half of it (5 mV)
    readings = [(14.0, (24,) * 4), (17.5, (30,) * 4), (21.875, (32, 31, 31, 31)), (27.34, (40,) * 4)]
    assert flat(decode.calibrate(readings, BASE, TAPS)) == pytest.approx([14.0, 28.0, 17.5, 40.0])
    readings[2] = (21.875, (33,) * 4)
    assert len(decode.calibrate(readings, BASE, TAPS)) == 4


@pytest.mark.parametrize("second", [(24,) * 4, (23,) * 4])
def test_calibration_ends_at_a_flat_or_falling_step(second):
    readings = [(14.0, (24,) * 4), (17.5, second), (21.875, (40,) * 4)]
    assert flat(decode.calibrate(readings, BASE, TAPS)) == pytest.approx([14.0, 28.0])


def test_calibration_from_nothing_above_its_baseline_fails():
    with pytest.raises(ValueError, match="does not rise"):
        decode.calibrate([(14.0, (10,) * 4), (17.5, (24,) * 4)], BASE, TAPS)


def test_calibration_amplitudes_must_rise():
    with pytest.raises(ValueError):
        decode.calibration([(17.5, 30.0), (14.0, 20.0)])


def test_calibration_with_nothing_in_range_fails():
    with pytest.raises(ValueError):
        decode.calibrate([(14.0, (63,) * 4)], BASE, TAPS)
    with pytest.raises(ValueError):
        decode.calibrate([], BASE, TAPS)


def test_a_die_decodes_its_own_reference_back_to_its_amplitude():
    readings = [(decode.reference_amplitude(code), codes_for(3 * decode.reference_amplitude(code)))
                for code in range(1, 5)]
    table = decode.calibrate(readings, BASE, TAPS)
    for amplitude, codes in readings:
        assert decode.decode(codes, BASE, 0, 0, "pilot_p", {(0, 0, "pilot_p"): table}, TAPS) == pytest.approx(amplitude)


def test_reference_amplitudes():
    assert decode.reference_amplitude(0) == 0.0
    assert decode.reference_amplitude(1) == pytest.approx(14.0)
    assert decode.reference_amplitude(2) == pytest.approx(17.5)
    assert decode.reference_amplitude(15) == pytest.approx(14.0 * 1.25 ** 14)


@pytest.mark.parametrize("code", [16, -1, 2.0, True, "3"])
def test_garbled_reference_code_fails(code):
    with pytest.raises(ValueError):
        decode.reference_amplitude(code)


def test_default_taps_are_the_ladder_table():
    taps = ladder_table.reading_taps()
    expected = 1e3 * ((taps[30] + taps[31]) / 2 - (taps[12] + taps[13]) / 2)
    assert decode.difference((30,) * 4, (12,) * 4) == pytest.approx(expected)
