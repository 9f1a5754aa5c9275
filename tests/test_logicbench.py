import io
import math
import stat

import pytest

from laokeen import logicbench, modelrun

LOCKED = {"trained": 1, "locked": 1, "fail": 0, "lock_time_us": 11.0, "tap_pre": -2, "tap_post": -5, "pi_code": 3,
          "threshold_code": 17, "rp_mv": 80.0, "rp_code": 40, "rp_range": 1, "status": 0x1C03, "bits": 100000,
          "errors": 0, "slips": 0, "timed_out": 0, "lock_losses": 0}


def with_(**changes):
    return LOCKED | changes


@pytest.mark.parametrize("changes, passed", [
    ({}, True),
    ({"lock_time_us": 19.9}, True),
    ({"lock_time_us": 20.1}, False),
    ({"lock_time_us": math.nan}, False),
    ({"errors": 1}, False),
    ({"locked": 0}, False),
    ({"bits": 99999}, False),
])
def test_trains_and_locks(changes, passed):
    assert logicbench.trains_and_locks(with_(**changes), {})[0] is passed


@pytest.mark.parametrize("changes, passed", [
    ({"bits": 1_000_000}, True),
    ({"bits": 1_000_000, "slips": 1}, False),
    ({"bits": 1_000_000, "errors": 2}, False),
    ({"bits": 999_999}, False),
])
def test_tracks(changes, passed):
    assert logicbench.tracks(with_(**changes), {})[0] is passed


def test_reports_fail_needs_fail_without_trained_or_time_out():
    failed = with_(trained=0, locked=0, fail=1, status=0x0414)
    assert logicbench.reports_fail(failed, {})[0]
    assert not logicbench.reports_fail(failed | {"trained": 1}, {})[0]
    assert not logicbench.reports_fail(failed | {"timed_out": 1}, {})[0]
    assert not logicbench.reports_fail(LOCKED, {})[0]


def test_baseline_failure_needs_its_cause():
    low = with_(trained=0, locked=0, fail=1, status=0x0414)
    high = with_(trained=0, locked=0, fail=1, status=0x041C)
    assert logicbench.fails_on_baseline(low, {})[0]
    assert not logicbench.fails_on_baseline(high, {})[0]


def test_level_failure_needs_its_cause():
    # status 0x1824: fail with cause 4 in the settle state, against cause 5 in the rP check
    level = with_(trained=0, locked=0, fail=1, status=0x1824)
    rp_low = with_(trained=0, locked=0, fail=1, status=0x0E2C)
    assert logicbench.fails_on_level(level, {})[0]
    assert not logicbench.fails_on_level(rp_low, {})[0]
    assert not logicbench.fails_on_level(level | {"trained": 1}, {})[0]
    assert not logicbench.fails_on_level(level | {"timed_out": 1}, {})[0]


def test_low_reference_case_halves_the_reference_on_the_24db_channel():
    case = {case.name: case for case in logicbench.cases()}["fail_24db_reference_low"]
    assert case.values["channel"] == "24db" and case.values["reference_scale"] == 0.5
    assert case.rule is logicbench.fails_on_level


def test_held_at_needs_the_code_and_its_bit():
    rule = logicbench.held_at("tap_post", 6, logicbench.POST_AT_LIMIT)
    assert rule(with_(tap_post=6, status=0x1C43), {})[0]
    assert not rule(with_(tap_post=5, status=0x1C43), {})[0]
    assert not rule(with_(tap_post=6, status=0x1C83), {})[0]


def test_refused_reference_needs_its_bit_and_a_lock():
    refused = with_(status=0x3C03)
    assert logicbench.trains_on_the_bare_law(refused, {})[0]
    assert not logicbench.trains_on_the_bare_law(LOCKED, {})[0]
    assert not logicbench.trains_on_the_bare_law(refused | {"locked": 0}, {})[0]
    assert not logicbench.trains_on_the_bare_law(refused | {"trained": 0, "fail": 1}, {})[0]


def test_reference_case_scales_the_reference_down_on_the_long_channel():
    case = {case.name: case for case in logicbench.cases()}["reference_out_of_window"]
    assert case.values["channel"] == "long" and case.values["reference_scale"] == 0.05
    assert case.rule is logicbench.trains_on_the_bare_law


def test_over_range_needs_its_bit_and_an_end():
    assert logicbench.over_range(with_(status=0x1D03), {})[0]
    assert not logicbench.over_range(with_(status=0x1C03), {})[0]
    assert not logicbench.over_range(with_(status=0x1D03, trained=0, fail=0), {})[0]


@pytest.mark.parametrize("pre, post, passed", [(-2, -5, True), (-3, -5, True), (-4, -5, False), (-2, -7, False),
                                               (-2, -3, False), (0, -5, False), (-1, -6, True)])
def test_near_coupled_takes_the_larger_step(pre, post, passed):
    results = {"long": logicbench.Case("long", {}, logicbench.trains_and_locks, figures=LOCKED)}
    assert logicbench.near_coupled(with_(tap_pre=pre, tap_post=post), results)[0] is passed


def test_near_coupled_misses_without_the_coupled_run():
    assert not logicbench.near_coupled(LOCKED, {})[0]


def fake_binary(path, body):
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_an_expected_assertion_passes_and_others_miss(tmp_path):
    line = "[3020545000] %Error: rx_model.sv:494: Assertion failed in model_top.model: code moved from 3 to 5, more than one step"
    binary = fake_binary(tmp_path / "model", f"echo '{line}'\nexit 1\n")
    expected = logicbench.Case("fault", {}, logicbench.asserted, assertion="more than one step")
    other = logicbench.Case("long", {}, logicbench.trains_and_locks)
    assert logicbench.run_case(expected, tmp_path, binary, {})[0]
    assert not logicbench.run_case(other, tmp_path, binary, {})[0]


def test_a_fault_case_that_runs_clean_misses(tmp_path):
    text = "".join(f"echo '{name} = {value}'\n" for name, value in LOCKED.items())
    binary = fake_binary(tmp_path / "model", text)
    case = logicbench.Case("fault", {}, logicbench.asserted, assertion="more than one step")
    assert not logicbench.run_case(case, tmp_path, binary, {})[0]


def run_locked(tmp_path, listed):
    """The bench over a fake model that reports every case trained and locked, with what it printed."""
    text = "".join(f"echo '{name} = {value}'\n" for name, value in LOCKED.items())
    binary = fake_binary(tmp_path / "model", text)
    params = tmp_path / "model.params"
    params.write_text("vdd 1 0.7\n")
    out = io.StringIO()
    failures = logicbench.run(tmp_path / "run", binary, params, out=out, listed=listed)
    return failures, out.getvalue(), len(logicbench.cases(params))


def test_the_bench_counts_every_case_and_its_misses(tmp_path):
    failures, printed, count = run_locked(tmp_path, {})
    assert f"cases = {count}\n" in printed
    assert f"failures = {failures}\n" in printed
    # every case gets the same locked figures, so only the four that ask for a locked run pass
    assert printed.count(" = pass") == 4
    assert failures == count - 4


def test_a_listed_miss_is_printed_apart_and_an_unlisted_one_counts(tmp_path):
    failures, printed, count = run_locked(tmp_path, {"fail_24db": "reason one", "long": "passes anyway"})
    assert failures == count - 4 - 1
    assert "fail_24db = miss (listed: reason one)" in printed
    assert "long = pass" in printed
    assert "listed_misses = 1\n" in printed


def test_the_bench_refuses_a_missing_binary_or_params(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("vdd 1 0.7\n")
    binary = fake_binary(tmp_path / "model", "exit 0\n")
    with pytest.raises(FileNotFoundError, match="none"):
        logicbench.run(tmp_path, tmp_path / "none", params)
    with pytest.raises(FileNotFoundError, match="absent"):
        logicbench.run(tmp_path, binary, tmp_path / "absent.params")
