import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from laokeen import ladder_table, law_decode

ROOT = Path(__file__).resolve().parents[1]

# 1 mV steps from -8 mV, so code c is centred on c - 7.5 mV
TAPS = [(code - 8) * 1e-3 for code in range(64)]
LINEAR = ((0.0, 0.0), (10.0, 50.0), (100.0, 500.0))
TABLE = SimpleNamespace(
    LAW={(0, 0): LINEAR, (0, 1): ((0.0, 0.0), (10.0, 25.0), (100.0, 250.0)),
         (1, 0): LINEAR, (1, 1): LINEAR, (2, 0): LINEAR, (2, 1): LINEAR},
    REFERENCE_RANGE=0, REFERENCE={(0, 0): 40.0, (0, 1): 40.0})


def peak(code, baseline, rng=0, pol=0, reference=None):
    return law_decode.decode(code, baseline, rng, pol, reference, table=TABLE, taps=TAPS)


def test_code_centre_is_the_middle_of_its_step():
    assert law_decode.code_centre(8, TAPS) == pytest.approx(0.5e-3)
    assert law_decode.code_centre(0, TAPS) == pytest.approx(-7.5e-3)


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
    assert law_decode.invert(law, 100.0) == pytest.approx(30.0)
    assert law_decode.invert(law, 25.0) == pytest.approx(10.0)


@pytest.mark.parametrize("code", [64, -1, 2.5, "12", True, None])
def test_garbled_codes_fail(code):
    with pytest.raises(ValueError):
        peak(code, 10)


def test_top_code_is_over_range():
    with pytest.raises(law_decode.OverRange):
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
        law_decode.decode(30, 10, 0, 0, table=table, taps=TAPS)


@pytest.mark.parametrize("law", [((0.0, 0.0),), ((0.0, 0.0), (10.0, 50.0), (20.0, 40.0)), ((1.0, 1.0), (2.0, 2.0))])
def test_garbled_law_fails(law):
    with pytest.raises(ValueError):
        law_decode.invert(law, 10.0)


def scale(reference, pol=0):
    return law_decode.reference_scale(reference, pol, table=TABLE)


# the 5x law reads the 40 mV reference as 8 mV of peak, so 20 mV is scale 2.0 and 80 mV is scale 0.5
@pytest.mark.parametrize("reference, expected", [(40.0, 1.0), (48.0, 40 / 48), (32.0, 40 / 32), (20.0, 2.0),
                                                 (80.0, 0.5)])
def test_reference_inside_the_window_is_accepted(reference, expected):
    assert scale(reference) == (pytest.approx(expected), True)


# below 0.5, above 2.0, at zero, under the baseline, and at the top code
@pytest.mark.parametrize("reference", [81.0, 400.0, 19.9, 4.0, 0.0, -5.0, float("inf")])
def test_reference_outside_the_window_falls_back_to_scale_one(reference):
    assert scale(reference) == (1.0, False)
    assert peak(50, 10, reference=reference) == pytest.approx(8.0)


@pytest.mark.parametrize("first, second", [(48.0, 100.0), (100.0, 48.0)])
def test_each_polarity_is_windowed_on_its_own_reference(first, second):
    # on the polarity 1 law the 40 mV reference reads 16 mV of peak, twice the reading of polarity 0
    references = {0: first, 1: second}
    for pol, reference in references.items():
        accepted = reference == 48.0
        assert scale(reference, pol)[1] is accepted
        factor = 40 / 48 if accepted else 1.0
        assert peak(50, 10, pol=pol, reference=reference) == pytest.approx(factor * peak(50, 10, pol=pol))


@pytest.mark.parametrize("reference", [float("nan"), "40", None, True])
def test_garbled_reference_fails(reference):
    with pytest.raises(ValueError):
        scale(reference)
    if reference is not None:
        with pytest.raises(ValueError):
            peak(50, 10, reference=reference)


def test_reference_of_a_bad_polarity_fails():
    with pytest.raises(ValueError):
        scale(40.0, pol=2)


def test_window_and_scale_format_agree_with_the_logic():
    package = (ROOT / "rtl" / "rx_ctrl_pkg.sv").read_text()
    fields = {name: int(value) for name, value in
              re.findall(r"localparam [^=;]*\b(SlopeFraction|ScaleLow|ScaleHigh) = (?:\d+'d)?(\d+);", package)}
    assert set(fields) == {"SlopeFraction", "ScaleLow", "ScaleHigh"}
    one = 1 << fields["SlopeFraction"]
    assert (fields["ScaleLow"] / one, fields["ScaleHigh"] / one) == law_decode.SCALE_WINDOW
    # the decode compares its Q12 scale with the package's bounds and holds no window of its own
    logic = (ROOT / "rtl" / "pk_decode.sv").read_text()
    assert "ScaleOne  = 16'd1 << SlopeFraction" in logic
    assert "multiplier_q < 28'(ScaleLow) || multiplier_q > 28'(ScaleHigh)" in logic
    assert not re.search(r"localparam[^;]*Scale(Low|High)", logic)


def test_default_taps_are_the_ladder_table():
    taps = ladder_table.reading_taps()
    assert law_decode.code_centre(20) == pytest.approx((taps[20] + taps[21]) / 2)
