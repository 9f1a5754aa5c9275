from types import SimpleNamespace

import pytest

from laokeen import decode, ladder_table

# 1 mV steps from -8 mV, so code c is centred on c - 7.5 mV
TAPS = [(code - 8) * 1e-3 for code in range(64)]
LINEAR = ((0.0, 0.0), (10.0, 50.0), (100.0, 500.0))
TABLE = SimpleNamespace(
    LAW={(0, 0): LINEAR, (0, 1): ((0.0, 0.0), (10.0, 25.0), (100.0, 250.0)),
         (1, 0): LINEAR, (1, 1): LINEAR, (2, 0): LINEAR, (2, 1): LINEAR},
    REFERENCE_RANGE=0, REFERENCE={(0, 0): 40.0, (0, 1): 40.0})


def peak(code, baseline, rng=0, pol=0, reference=None):
    return decode.decode(code, baseline, rng, pol, reference, table=TABLE, taps=TAPS)


def test_code_centre_is_the_middle_of_its_step():
    assert decode.code_centre(8, TAPS) == pytest.approx(0.5e-3)
    assert decode.code_centre(0, TAPS) == pytest.approx(-7.5e-3)


def test_known_answer_subtracts_taps_before_the_law():
    # baseline at +2.5 mV, reading at +42.5 mV: 40 mV of hold is 8 mV of peak on the 5x law
    assert peak(50, 10) == pytest.approx(8.0)


def test_negative_baseline_is_subtracted_in_the_tap_domain():
    # baseline 6 mV below zero still gives the same difference
    assert peak(32, 2) == pytest.approx(30e-3 * 1e3 / 5)


def test_twice_the_reading_decodes_to_twice_the_peak():
    assert peak(10 + 40, 10) == pytest.approx(2 * peak(10 + 20, 10))


def test_reading_below_baseline_is_no_pilot():
    assert peak(5, 10) == 0.0


def test_polarity_uses_its_own_law():
    assert peak(50, 10, pol=1) == pytest.approx(2 * peak(50, 10, pol=0))


def test_reference_rescales_the_peak_axis_both_ways():
    assert peak(50, 10, reference=40.0) == pytest.approx(8.0)
    # a die whose reference reads 20% high reads every pilot 20% high before the correction
    assert peak(58, 10, reference=48.0) == pytest.approx(9.6 * 40 / 48)
    assert peak(42, 10, reference=32.0) == pytest.approx(6.4 * 40 / 32)


def test_reference_of_range_zero_corrects_every_range():
    assert peak(58, 10, rng=2, reference=48.0) == pytest.approx(9.6 * 40 / 48)


def test_reference_uses_the_law_of_its_own_polarity():
    # the same 40 mV reference reads a 16 mV peak on the polarity 1 law, where 20 mV reads 50 mV
    assert peak(50, 10, pol=1, reference=50.0) == pytest.approx(16.0 * 16.0 / 20.0)


def test_the_table_law_itself_is_inverted():
    law = ((0.0, 0.0), (20.0, 50.0), (40.0, 150.0))
    assert decode.invert(law, 100.0) == pytest.approx(30.0)
    assert decode.invert(law, 25.0) == pytest.approx(10.0)


@pytest.mark.parametrize("code", [64, -1, 2.5, "12", True, None])
def test_garbled_codes_fail(code):
    with pytest.raises(ValueError):
        peak(code, 10)


def test_top_code_is_over_range():
    with pytest.raises(decode.OverRange):
        peak(63, 10)


def test_baseline_at_code_zero_fails():
    with pytest.raises(ValueError):
        peak(30, 0)


@pytest.mark.parametrize("rng, pol", [(3, 0), (0, 2), (None, 0), (True, 0)])
def test_bad_range_or_polarity_fails(rng, pol):
    with pytest.raises(ValueError):
        peak(30, 10, rng, pol)


def test_missing_table_entry_fails():
    table = SimpleNamespace(LAW={}, REFERENCE={}, REFERENCE_RANGE=0)
    with pytest.raises(KeyError):
        decode.decode(30, 10, 0, 0, table=table, taps=TAPS)


@pytest.mark.parametrize("law", [((0.0, 0.0),), ((0.0, 0.0), (10.0, 50.0), (20.0, 40.0)), ((1.0, 1.0), (2.0, 2.0))])
def test_garbled_law_fails(law):
    with pytest.raises(ValueError):
        decode.invert(law, 10.0)


@pytest.mark.parametrize("reference", [0.0, -5.0, float("nan")])
def test_garbled_reference_fails(reference):
    with pytest.raises(ValueError):
        peak(50, 10, reference=reference)


def test_default_taps_are_the_ladder_table():
    taps = ladder_table.reading_taps()
    assert decode.code_centre(20) == pytest.approx((taps[20] + taps[21]) / 2)
