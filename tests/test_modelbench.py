import math

import pytest

from laokeen import modelbench

RUN = {"trained": 1.0, "locked": 1.0, "fail": 0.0, "lock_time_us": 9.5, "tap_pre": -1.0, "tap_post": -5.0,
       "pi_code": 40.0, "threshold_code": 12.0, "rp_mv": 80.0, "rp_range": 2.0, "status": 0.0,
       "bits": 1e6, "errors": 0.0, "slips": 0.0, "cpu_seconds": 2.0}


def results(**changes):
    found = {case: dict(RUN) for case in modelbench.CASES}
    for case, values in changes.items():
        found[case] |= values
    return found


def test_figures_of_runs_that_train():
    found = modelbench.figures(results(**{"24db": {"trained": 0.0, "locked": 0.0, "fail": 1.0}}))
    assert found["trained_short"] == 1 and found["trained_long"] == 1
    assert found["lock_time_short_us"] == 9.5
    assert found["fail_24db"] == 1
    assert found["slips_plus_200ppm"] == 0 and found["cdr_bits"] == 1e6
    assert found["tap_post_short"] == -5 and found["rp_mv_24db"] == 80.0


@pytest.mark.parametrize("changes", [{"trained": 0.0}, {"locked": 0.0}, {"fail": 1.0}])
def test_a_run_that_failed_has_no_lock_time(changes):
    found = modelbench.figures(results(long=changes))
    assert found["trained_long"] == 0
    assert math.isnan(found["lock_time_long_us"])
    assert found["trained_short"] == 1


def test_fail_24db_only_when_training_reported_failure():
    assert modelbench.figures(results())["fail_24db"] == 0


def test_cdr_bits_are_the_fewer_of_the_two_offsets():
    assert modelbench.figures(results(plus_200ppm={"bits": 5e5}))["cdr_bits"] == 5e5
    assert modelbench.figures(results(minus_200ppm={"bits": 5e5}))["cdr_bits"] == 5e5


def test_slips_of_a_run_that_never_locked_are_not_a_figure():
    found = modelbench.figures(results(minus_200ppm={"bits": 0.0, "slips": 0.0}))
    assert math.isnan(found["slips_minus_200ppm"])
    assert found["slips_plus_200ppm"] == 0
    assert modelbench.figures(results(plus_200ppm={"slips": 3.0}))["slips_plus_200ppm"] == 3


def test_figures_refuse_a_missing_case():
    found = results()
    del found["24db"]
    with pytest.raises(ValueError):
        modelbench.figures(found)
