import pytest

from laokeen import ladder_table, pkdet_table, rtl_tables
from laokeen import law_decode as decode


def tables():
    lines = [f"{1e3 * tap:.6f}" for tap in ladder_table.reading_taps()]
    for rng in decode.RANGES:
        for pol in decode.POLARITIES:
            lines += [f"{peak:.6f} {reading:.6f}" for peak, reading in rtl_tables.padded_law(pkdet_table.LAW[(rng, pol)], 8)]
    lines.append(f"{pkdet_table.REFERENCE[(0, 0)]} {pkdet_table.REFERENCE[(0, 1)]}")
    return "\n".join(lines) + "\n"


def run(icarus, *plusargs):
    text = icarus.run("tb_rx_ctrl.sv", "tb_rx_ctrl", plusargs, files={"tables.txt": tables()})
    names = ["trained", "locked", "fail", "train_cycle", "lock_cycle", "changes", "state"]
    found = icarus.figures(text, names + [f"register_{n}" for n in range(16)])
    result = {name: int(values[-1]) for name, values in found.items() if name != "state"}
    status = result["register_0"]
    result.update(cause=(status >> 3) & 7, post_limit=(status >> 6) & 1, pre_limit=(status >> 7) & 1,
                  over_range=(status >> 8) & 1, state=(status >> 9) & 15, refused=(status >> 13) & 1)
    result["threshold"] = (result["register_2"] >> 8) & 63
    taps = result["register_1"]
    result.update(post=(taps & 31) - 32 * ((taps >> 4) & 1), pre=(taps >> 8) & 7)
    result["states"] = [tuple(int(field) for field in row.split(",")) for row in found["state"]]
    return result


def code_of(mv):
    """Code that successive approximation finds for a hold of mv above the string's zero tap."""
    return max(code for code, tap in enumerate(ladder_table.reading_taps()) if 1e3 * tap <= mv)


ST_BIAS, ST_BASELINE, ST_RP_CHECK, ST_SETTLE, ST_LOCK_CHECK, ST_LOCKED = 0, 2, 7, 12, 13, 14
CAUSE_TIMEOUT, CAUSE_BASELINE_LOW, CAUSE_BASELINE_HIGH, CAUSE_LEVEL_LOW, CAUSE_RP_LOW = 1, 2, 3, 4, 5
RP_MINIMUM, LEVEL_MINIMUM = 32, 11


@pytest.fixture(scope="module")
def normal(icarus_shared):
    return run(icarus_shared)


def test_trains_and_locks(normal):
    assert (normal["trained"], normal["locked"], normal["fail"]) == (1, 1, 0)
    assert normal["state"] == ST_LOCKED and normal["cause"] == 0
    # the toy channel wants about -7/32 of post and 2/32 of pre
    assert -8 <= normal["post"] <= -5 and 1 <= normal["pre"] <= 3
    assert normal["lock_cycle"] < 20000
    assert [state for _, state in normal["states"]] == list(range(15))


def test_trained_rises_only_after_the_level_check(normal):
    # dLev of the toy channel settles near 100 mV, about 17 steps of 6 mV
    assert 14 <= normal["threshold"] <= 20
    settle = next(cycle for cycle, state in normal["states"] if state == ST_SETTLE)
    check = next(cycle for cycle, state in normal["states"] if state == ST_LOCK_CHECK)
    assert settle < normal["train_cycle"] and abs(normal["train_cycle"] - check) <= 1


def test_registers_hold_defaults_and_results(normal):
    assert normal["register_11"] == (LEVEL_MINIMUM << 8) | RP_MINIMUM and normal["register_12"] == (2 << 12) | (5 << 8) | 100
    assert normal["register_13"] == 64 and normal["register_14"] == 1000
    assert normal["register_15"] == (10 << 8) | 96
    assert normal["refused"] == 0
    # baselines of 1.0 to 3.0 mV sit on codes 8 and 9, and the reference that far above the tt law's own
    for address in (7, 8, 9):
        assert all(code in (8, 9) for code in (normal[f"register_{address}"] & 63, normal[f"register_{address}"] >> 8))
    for pol, code in enumerate((normal["register_6"] & 63, normal["register_6"] >> 8)):
        assert code_of(pkdet_table.REFERENCE[(0, pol)] + 1.0) <= code <= code_of(pkdet_table.REFERENCE[(0, pol)] + 3.0)
    # decoded rP near the trained main cursor of the toy channel, about 100 mV
    assert 90 * 16 < normal["register_3"] < 110 * 16


def test_pilot_d_registers_hold_the_corrected_peak(normal):
    # after the search kD+ rD+ and kD- rD- sit within a tap step of rP, and without the factors they would be 13 and 6 % low
    for address in (4, 5):
        assert abs(normal[f"register_{address}"] - normal["register_3"]) < 0.06 * normal["register_3"]


def test_raw_codes_push_the_taps_too_far(normal, icarus):
    # with n = 0 and both polarities of pilot D at 0.80, e-1 and e1 stay positive and pre runs to its limit
    raw = run(icarus, "d_plus=0", "d_minus=0", "d_gain_negative=0.80", "until_trained")
    assert raw["register_12"] == 100
    assert raw["pre"] == 4 and raw["pre_limit"] == 1
    assert raw["post"] < normal["post"] and normal["pre"] < raw["pre"]
    assert normal["pre_limit"] == 0


@pytest.mark.parametrize("stuck, cause", [(0, CAUSE_BASELINE_LOW), (1, CAUSE_BASELINE_HIGH)])
def test_stuck_comparator_fails_on_the_baselines(icarus, stuck, cause):
    result = run(icarus, f"stuck={stuck}")
    assert (result["trained"], result["fail"], result["cause"], result["state"]) == (0, 1, cause, ST_BASELINE)


def test_baseline_below_the_string_fails(icarus):
    result = run(icarus, "baseline=-16")
    assert (result["fail"], result["cause"]) == (1, CAUSE_BASELINE_LOW)


def test_time_out_names_its_state(icarus):
    result = run(icarus, "timeout_scale=1")
    assert (result["fail"], result["cause"], result["state"]) == (1, CAUSE_TIMEOUT, ST_BIAS)
    assert result["register_13"] == 1


def test_weak_channel_fails_on_the_level_minimum(icarus):
    # 0.4 of the swing leaves dLev near 40 mV, under 11 steps of 6 mV, while rP stays above its minimum
    result = run(icarus, "swing=0.4")
    assert (result["trained"], result["locked"], result["fail"]) == (0, 0, 1)
    assert (result["cause"], result["state"]) == (CAUSE_LEVEL_LOW, ST_SETTLE)
    assert 4 <= result["threshold"] < LEVEL_MINIMUM
    assert result["register_3"] > 8 * RP_MINIMUM and result["train_cycle"] < 0


def test_level_minimum_is_the_register_field(normal, icarus):
    lowered = run(icarus, "swing=0.4", f"minimum={(4 << 8) | RP_MINIMUM}")
    assert (lowered["trained"], lowered["locked"], lowered["fail"]) == (1, 1, 0)
    raised = run(icarus, f"minimum={((normal['threshold'] + 3) << 8) | RP_MINIMUM}")
    assert (raised["trained"], raised["fail"], raised["cause"], raised["state"]) == (0, 1, CAUSE_LEVEL_LOW, ST_SETTLE)


def test_dead_channel_fails_on_the_rp_minimum(icarus):
    # rP of about 100 mV against an rP minimum raised to 127.5 mV, and a channel at a tenth of the swing
    for plusargs in ([f"minimum={(LEVEL_MINIMUM << 8) | 255}"], ["swing=0.1"]):
        result = run(icarus, *plusargs)
        assert (result["trained"], result["locked"], result["fail"]) == (0, 0, 1)
        assert (result["cause"], result["state"]) == (CAUSE_RP_LOW, ST_RP_CHECK)
        assert result["register_3"] < 8 * (result["register_11"] & 255)


def test_minimum_register_keeps_its_fields(icarus):
    result = run(icarus, "minimum=65535", "cycles=50")
    # MINIMUM[15:14] is reserved and reads 0
    assert result["register_11"] == 0x3FFF


def test_clipped_readings_set_the_over_range_bit(icarus):
    result = run(icarus, "swing=5", "until_trained")
    assert result["over_range"] == 1
    assert result["trained"] == 1 or result["fail"] == 1


def test_reading_and_level_registers_keep_their_fields(icarus):
    result = run(icarus, f"reading={(3 << 12) | (7 << 8) | 90}", f"level={0xF000 | (9 << 8) | 80}", "cycles=50")
    assert result["register_12"] == (3 << 12) | (7 << 8) | 90
    # LEVEL[15:12] is reserved and reads 0
    assert result["register_15"] == (9 << 8) | 80


def test_one_factor_for_both_polarities_over_corrects_the_pre_cursor(normal, icarus):
    # pilot D reads 0.94 of its peak in polarity 1, so n- = 5 reads e-1 low and the pre search stops short
    result = run(icarus, "d_minus=5", "until_trained")
    assert result["register_12"] == (5 << 12) | (5 << 8) | 100
    assert result["post"] == normal["post"] and result["pre"] <= normal["pre"] - 2


# a reference gain of 0.05 puts the scale above 2.0 and 5 reads the top code; the pair search covers the rest
@pytest.mark.parametrize("gain, refused", [(1.2, 0), (0.05, 1), (5.0, 1)])
def test_reference_out_of_window_is_flagged_and_training_goes_on(normal, icarus, gain, refused):
    result = run(icarus, f"reference_gain={gain}", "until_trained")
    assert (result["trained"], result["fail"], result["cause"]) == (1, 0, 0)
    assert result["refused"] == refused
    if gain == 5.0:
        assert result["register_6"] & 63 == 63
    # a refused reference decodes rP with the tt law alone, near the toy channel's 100 mV
    if refused:
        assert 90 * 16 < result["register_3"] < 110 * 16
    else:
        assert result["register_3"] < 0.95 * normal["register_3"]
