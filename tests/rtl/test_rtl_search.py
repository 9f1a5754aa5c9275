import pytest

from laokeen import law_decode as decode
from laokeen import pkdet_table


def search(icarus, *plusargs):
    text = icarus.run("tb_tap_search.sv", "tb_tap_search", plusargs)
    found = icarus.figures(text, ["post", "pre", "post_limit", "pre_limit", "probes", "probe"])
    result = {name: int(values[-1]) for name, values in found.items() if name != "probe"}
    result["trials"] = [tuple(int(field) for field in row.split(",")) for row in found["probe"]]
    return result


def assert_in_range(trials):
    for pre_axis, post, pre, _ in trials:
        assert -11 <= post <= 6 and 0 <= pre <= 4


def test_error_stuck_above_ends_post_low_and_pre_high_with_both_bits(icarus):
    # e1 > 0 lowers post to -11, e-1 > 0 raises the pre magnitude to 4, and the check keeps post there
    result = search(icarus, "mode=1")
    assert (result["post"], result["pre"]) == (-11, 4)
    assert result["post_limit"] == 1 and result["pre_limit"] == 1
    assert_in_range(result["trials"])


def test_error_stuck_below_ends_post_high_and_pre_low_with_both_bits(icarus):
    result = search(icarus, "mode=2")
    assert (result["post"], result["pre"]) == (6, 0)
    assert result["post_limit"] == 1 and result["pre_limit"] == 1
    # post 6 and pre 0 are read at the limit itself before the bits are set
    assert (0, 6, 0, -1) in result["trials"] and (1, 6, 0, -1) in result["trials"]
    assert_in_range(result["trials"])


@pytest.mark.parametrize("post_zero, pre_zero", [(-5, 2), (3, 0), (-11, 4), (0, 1)])
def test_crossing_is_found_without_limit_bits(icarus, post_zero, pre_zero):
    result = search(icarus, "mode=0", f"post_zero={post_zero}", f"pre_zero={pre_zero}")
    assert (result["post"], result["pre"]) == (post_zero, pre_zero)
    assert result["post_limit"] == 0 and result["pre_limit"] == 0
    # five bisection steps at most for post, three for pre, one check
    assert len(result["trials"]) <= 5 + 3 + 1
    assert result["trials"][-1][:3] == (0, post_zero, pre_zero)


def test_post_and_pre_probe_their_own_polarity(icarus):
    result = search(icarus, "mode=0", "post_zero=-2", "pre_zero=3")
    axes = [trial[0] for trial in result["trials"]]
    assert axes == sorted(axes[:-1]) + [0]
    assert axes.count(1) >= 1 and axes[0] == 0


# pair search: train_seq, pk_decode and tap_search with a detector that reads every pilot at one code
BASE_CODE, REFERENCE_CODE = 9, 32


def pair_search(icarus, p_code, d_code, correction=None, p_range=0, d_range=0, d_plus=None, d_minus=None,
                reference=REFERENCE_CODE, base=BASE_CODE):
    d_plus = correction if d_plus is None else d_plus
    d_minus = correction if d_minus is None else d_minus
    plusargs = [f"p_code={p_code}", f"d_code={d_code}", f"d_plus={d_plus}", f"d_minus={d_minus}",
                f"p_range={p_range}", f"d_range={d_range}", f"base={base}", f"reference={reference}"]
    text = icarus.run("tb_pair_search.sv", "tb_pair_search", plusargs)
    names = ["post", "pre", "post_limit", "pre_limit", "probes", "probe", "rp_mv", "rd_pos_mv", "rd_neg_mv",
             "reference_refused"]
    found = icarus.figures(text, names)
    result = {name: int(values[-1]) for name, values in found.items() if name != "probe"}
    result["trials"] = [tuple(int(field) for field in row.split(",")) for row in found["probe"]]
    if len(result["trials"]) != result["probes"]:
        raise RuntimeError(f"{result['probes']} probes but {len(result['trials'])} rows:\n{text}")
    return result


def reference_mv(code=REFERENCE_CODE, base=BASE_CODE):
    return 1e3 * (decode.code_centre(code) - decode.code_centre(base))


def decoded(code, rng, pol, reference=REFERENCE_CODE, base=BASE_CODE):
    return decode.decode(code, base, rng, pol, reference_mv(reference, base) if reference is not None else None)


# e1 > 0 on every probe walks post down to -11 and pre up to 4, e1 < 0 the other way
ABOVE, BELOW = (-11, 4), (6, 0)


def test_known_pair_codes_and_peaks():
    # the pairs below rely on these margins: codes 40 and 39 are 2.3 % apart in peak, 40 and 30 are 24 % apart
    assert decoded(40, 0, 0) > decoded(39, 0, 0) * 1.01
    assert decoded(40, 0, 0) < decoded(39, 0, 0) * 1.156 * 0.97
    assert decoded(40, 0, 0) > decoded(30, 0, 0) * 1.156 * 1.03


@pytest.mark.parametrize("correction, taps", [(0, ABOVE), (5, BELOW)])
def test_corrected_peak_overrules_the_codes(icarus, correction, taps):
    # pilot P at code 40 over pilot D at 39: raw codes say above, pilot D times 1 + 5/32 says below
    result = pair_search(icarus, 40, 39, correction)
    assert (result["post"], result["pre"]) == taps
    assert result["post_limit"] == 1 and result["pre_limit"] == 1
    first, second = result["trials"][:2]
    assert first[:3] == (0, -3, 0)
    assert (second[1] > first[1]) == (correction == 5)
    assert all((trial[3], trial[4]) == ((1, 0) if correction == 0 else (0, 1)) for trial in result["trials"])


@pytest.mark.parametrize("d_plus, d_minus", [(5, 0), (0, 5)])
def test_each_polarity_takes_its_own_factor(icarus, d_plus, d_minus):
    # only the factor of the error's own polarity lifts pilot D over pilot P, so post and pre part ways
    result = pair_search(icarus, 40, 39, d_plus=d_plus, d_minus=d_minus)
    post = BELOW[0] if d_plus else ABOVE[0]
    pre = BELOW[1] if d_minus else ABOVE[1]
    assert (result["post"], result["pre"]) == (post, pre)
    for pre_axis, _, _, above, below in result["trials"]:
        lifted = d_minus if pre_axis else d_plus
        assert (above, below) == ((0, 1) if lifted else (1, 0))


@pytest.mark.parametrize("d_plus, d_minus", [(5, 2), (2, 5)])
def test_registers_hold_pilot_d_with_its_own_factor(icarus, d_plus, d_minus):
    result = pair_search(icarus, 40, 39, d_plus=d_plus, d_minus=d_minus)
    assert result["rd_pos_mv"] / 16 == pytest.approx(decoded(39, 0, 0) * (1 + d_plus / 32), rel=3e-3, abs=0.1)
    assert result["rd_neg_mv"] / 16 == pytest.approx(decoded(39, 0, 1) * (1 + d_minus / 32), rel=3e-3, abs=0.1)


@pytest.mark.parametrize("p_code, d_code, taps", [(40, 30, ABOVE), (39, 40, BELOW)])
def test_order_the_correction_cannot_flip(icarus, p_code, d_code, taps):
    # far apart, or pilot D already above, the correction leaves the order alone
    for correction in (0, 5):
        result = pair_search(icarus, p_code, d_code, correction)
        assert (result["post"], result["pre"]) == taps, correction


def test_strong_correction_flips_a_wide_pair(icarus):
    # 1 + 15/32 lifts code 30 over code 40
    result = pair_search(icarus, 40, 30, 15)
    assert (result["post"], result["pre"]) == BELOW


def test_equal_peaks_end_the_bisection_at_the_code_under_test(icarus):
    result = pair_search(icarus, 40, 40, 0)
    assert (result["post"], result["pre"]) == (-3, 2)
    assert result["post_limit"] == 0 and result["pre_limit"] == 0
    assert [trial[:3] for trial in result["trials"]] == [(0, -3, 0), (1, -3, 2), (0, -3, 2)]


@pytest.mark.parametrize("correction", [0, 5])
def test_registers_hold_the_corrected_pilot_d(icarus, correction):
    result = pair_search(icarus, 40, 39, correction)
    factor = 1 + correction / 32
    assert result["rd_pos_mv"] / 16 == pytest.approx(decoded(39, 0, 0) * factor, rel=3e-3, abs=0.1)
    assert result["rd_neg_mv"] / 16 == pytest.approx(decoded(39, 0, 1) * factor, rel=3e-3, abs=0.1)
    assert result["rp_mv"] / 16 == pytest.approx(decoded(40, 0, 0), rel=3e-3, abs=0.1)


@pytest.mark.parametrize("p_code, d_code, taps", [(62, 63, BELOW), (63, 62, ABOVE)])
def test_over_range_stays_above_any_corrected_reading(icarus, p_code, d_code, taps):
    result = pair_search(icarus, p_code, d_code, 15, p_range=2, d_range=2)
    assert (result["post"], result["pre"]) == taps
    if d_code == 63:
        assert result["rd_pos_mv"] == 0xFFFF
    else:
        # n = 15 takes the product past 16 bits before the shift
        assert result["rd_pos_mv"] / 16 == pytest.approx(decoded(62, 2, 0) * 47 / 32, rel=3e-3)


def test_readings_in_two_ranges_are_compared_in_one(icarus):
    # pilot D clips range 0, so pilot P is read again in range 1 where both codes are alike
    result = pair_search(icarus, 40, 39, 5, d_range=1)
    assert (result["post"], result["pre"]) == BELOW
    assert result["rd_pos_mv"] / 16 == pytest.approx(decoded(39, 1, 0) * 1.15625, rel=3e-3, abs=0.1)


def scale(code, base=9):
    """Scale that the tt law's window would give, whether or not it accepts it."""
    reading = reference_mv(code, base)
    if code >= 63 or reading <= 0:
        return 1.0
    law = pkdet_table.LAW[(0, 0)]
    return decode.invert(law, pkdet_table.REFERENCE[(0, 0)]) / decode.invert(law, reading)


def window_cases():
    """Reference codes at the tt law's window edges over the baseline at code 9, found from the table."""
    # each 10% inside or outside the window, because the logic's fixed point rounds near its edges
    above = range(10, 63)
    inside = [code for code in above if 0.6 <= scale(code) <= 1.8]
    high = [code for code in above if not decode.reference_scale(reference_mv(code, 9), 0)[1] and scale(code) >= 2.2]
    cases = [(inside[0], 0, 9), (inside[len(inside) // 2], 0, 9), (inside[-1], 0, 9), (high[-1], 1, 9)]
    # a code that reads below the window exists only where the reference sits low in the string
    low = [(code, base) for base in range(1, 10) for code in range(62, base, -1)
           if not decode.reference_scale(reference_mv(code, base), 0)[1] and scale(code, base) != 1.0]
    cases += [(low[0][0], 1, low[0][1])] if low else []
    return cases + [(9, 1, 9), (5, 1, 9), (63, 1, 9)]


@pytest.mark.parametrize("reference, refused, base", window_cases())
def test_refused_reference_trains_on_the_bare_law(icarus, reference, refused, base):
    result = pair_search(icarus, 40, 39, 5, reference=reference, base=base)
    assert result["reference_refused"] == refused
    assert (result["post"], result["pre"]) == BELOW
    expected = decoded(40, 0, 0, None if refused else reference, base)
    assert result["rp_mv"] / 16 == pytest.approx(expected, rel=3e-3, abs=0.1)
