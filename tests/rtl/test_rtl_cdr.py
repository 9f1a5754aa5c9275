import pytest

from laokeen import picode


def run(icarus, *plusargs):
    text = icarus.run("tb_cdr.sv", "tb_cdr", plusargs)
    names = ["threshold_start"] if "level_only" in plusargs else ["acquired_code", "slips", "worst_phase", "step"]
    found = icarus.figures(text, names)
    result = {name: float(values[-1]) for name, values in found.items() if name != "step"}
    result["steps"] = [tuple(int(field) for field in row.split(",")) for row in found.get("step", [])]
    return result


@pytest.fixture(scope="module")
def fast_partner(icarus_shared):
    return run(icarus_shared, "ppm=200", "loop=6000")


def test_every_code_change_is_one_step_at_most_every_four_cycles(fast_partner):
    steps = fast_partner["steps"]
    assert len(steps) > 500
    previous_cycle, previous_code = steps[0][0] - 4, (steps[0][1] + 63) % 64
    for cycle, code, _, _, _ in steps:
        assert (code - previous_code) % 64 in (1, 63)
        assert cycle - previous_cycle >= 4
        previous_cycle, previous_code = cycle, code


def test_interpolator_controls_follow_the_code_map(fast_partner):
    seen = set()
    for _, code, thermometer, si, sq in fast_partner["steps"]:
        bits, expected_si, expected_sq = picode.controls(code)
        assert thermometer == sum(bit << unit for unit, bit in enumerate(bits))
        assert (si, sq) == (expected_si, expected_sq)
        seen.add(code)
    assert len(seen) == 64


@pytest.mark.parametrize("ppm", [200, -200])
def test_tracks_frequency_offset_without_slip(icarus, fast_partner, ppm):
    result = fast_partner if ppm == 200 else run(icarus, f"ppm={ppm}", "loop=6000")
    assert result["slips"] == 0
    assert result["worst_phase"] < 0.25
    # a faster partner needs the code to fall, one step per 9.8 ns on average
    net = sum(1 if (code - previous) % 64 == 1 else -1
              for (_, previous, *_), (_, code, *_) in zip(result["steps"], result["steps"][1:]))
    assert net * ppm < 0


def test_threshold_starts_at_rp_over_the_step(icarus):
    # 100 mV over 6.0 mV is 16.7, and 500 mV is past the top code
    assert run(icarus, "rp=100", "level_only")["threshold_start"] == 16
    assert run(icarus, "rp=500", "level_only")["threshold_start"] == 63
