import pytest

from laokeen import ladder_table

GAINS = (1.0, 0.4, 0.16)
RESET_CYCLES = 4
SAR_CYCLES = 12


def expected_code(hold_mv):
    """Largest code whose tap lies below the hold, 0 when none does."""
    taps = [1e3 * tap for tap in ladder_table.reading_taps()]
    return max([code for code in range(1, 64) if taps[code] < hold_mv], default=0)


def read(icarus, hold_mv, settle=100, fall=1):
    taps = "\n".join(f"{1e3 * tap:.6f}" for tap in ladder_table.reading_taps()) + "\n"
    text = icarus.run("tb_pk_reader.sv", "tb_pk_reader", [f"hold={hold_mv}", f"settle={settle}", f"fall={fall}"],
                      files={"taps.txt": taps})
    found = icarus.figures(text, ["code", "range", "over", "cycles", "reset_cycles"])
    return {name: int(values[-1]) for name, values in found.items()}


def reading_cycles(settle, readings=1):
    # reset, settle counted from zero to the register, the SAR, and the done strobe
    return readings * (RESET_CYCLES + settle + 1 + SAR_CYCLES) + 1


@pytest.mark.parametrize("hold_mv", [-30.0, -15.5, 0.5, 5.0, 37.5, 100.0, 127.0])
def test_sar_converges_in_range_zero(icarus, hold_mv):
    result = read(icarus, hold_mv)
    assert (result["code"], result["range"], result["over"]) == (expected_code(hold_mv), 0, 0)
    assert result["cycles"] == reading_cycles(100)
    assert result["reset_cycles"] == RESET_CYCLES


def test_settle_register_sets_the_wait(icarus):
    assert read(icarus, 50.0, settle=37)["cycles"] == reading_cycles(37)


def test_top_code_falls_through_to_lower_gain_ranges(icarus):
    result = read(icarus, 250.0)
    assert result["range"] == 1 and result["code"] == expected_code(250.0 * GAINS[1]) and result["over"] == 0
    assert result["cycles"] == reading_cycles(100, 2)

    result = read(icarus, 700.0)
    assert result["range"] == 2 and result["code"] == expected_code(700.0 * GAINS[2]) and result["over"] == 0
    assert result["cycles"] == reading_cycles(100, 3)


def test_top_code_in_range_two_is_over_range(icarus):
    result = read(icarus, 1500.0)
    assert (result["code"], result["range"], result["over"]) == (63, 2, 1)


def test_no_fall_through_keeps_the_top_code(icarus):
    result = read(icarus, 250.0, fall=0)
    assert (result["code"], result["range"], result["over"]) == (63, 0, 0)
