import math
from types import SimpleNamespace

import numpy as np
import pytest

from laokeen import pkbench, pklaw

NETLIST = """.subckt pkdet a b vdd vss
N1 a b vss vss nmos_lvt l=21n nfin=4 m=1 asej='4 *2.145e-16'
N2 b a vss vss nmos_lvt l=21n nfin=16 m=1
R1 a b {1k*rscale} m=1
.ends
.subckt ladder rd0 rdp vdd vss
N1 rb_out vref rb_tail vss nmos_lvt l=21n nfin=16 m=1
N2 rdp rd0 rs1 vss nmos_lvt l=21n nfin=2 m=1
.ends
.subckt cmp inp inn vdd vss
N1 x inp ta vdd pmos_lvt l=21n nfin=64 m=2
.ends
"""


# mismatch

def shifts_of(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_mismatch_marks_the_detector_comparator_and_buffer_only():
    text, shifts = pkbench.mismatch(NETLIST, 1)
    assert sorted(shifts) == ["cmp.N1", "ladder.N1", "pkdet.N1", "pkdet.N2"]
    assert "rd0 rs1 vss nmos_lvt l=21n nfin=2 m=1\n" in text


def test_mismatch_is_repeatable_and_differs_between_seeds():
    assert pkbench.mismatch(NETLIST, 3) == pkbench.mismatch(NETLIST, 3)
    assert shifts_of(pkbench.mismatch(NETLIST, 3)[0]) != shifts_of(pkbench.mismatch(NETLIST, 4)[0])


def test_mismatch_sigma_scales_with_fins():
    big = "\n".join(f"N{k} a b vss vss nmos_lvt nfin=4 m=1" for k in range(2000))
    small = big.replace("nfin=4", "nfin=1")
    wide = pkbench.mismatch(f".subckt pkdet a\n{big}\n.ends\n.subckt cmp a\n{big}\n.ends", 7, ("pkdet", "cmp"))[1]
    narrow = pkbench.mismatch(f".subckt pkdet a\n{small}\n.ends\n.subckt cmp a\n{small}\n.ends", 7, ("pkdet", "cmp"))[1]
    assert np.std(list(narrow.values())) == pytest.approx(15e-3, rel=0.05)
    assert np.std(list(wide.values())) == pytest.approx(7.5e-3, rel=0.05)


def test_mismatch_counts_m():
    shifts = pkbench.mismatch(NETLIST, 1)[1]
    assert abs(shifts["cmp.N1"]) < 6 * 15e-3 / math.sqrt(128)


@pytest.mark.parametrize("text", ["", ".subckt other a\nN1 a a a a nmos_lvt nfin=2\n.ends\n",
                                  ".subckt pkdet a\nN1 a a a a nmos_lvt l=21n\n.ends\n.subckt cmp a\n.ends\n"])
def test_mismatch_of_a_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        pkbench.mismatch(text, 1)


def test_mismatch_refuses_a_second_shift():
    text, _ = pkbench.mismatch(NETLIST, 1)
    with pytest.raises(ValueError):
        pkbench.mismatch(text, 2)


# reading and decoding choices

TAPS = [(code - 8) * 1e-3 for code in range(64)]


def test_code_is_the_highest_tap_at_or_below():
    assert pkbench.code_of(0.0, TAPS) == 8
    assert pkbench.code_of(0.0125, TAPS) == 20
    assert pkbench.code_of(-0.5, TAPS) == 0
    assert pkbench.code_of(1.0, TAPS) == 63


@pytest.mark.parametrize("reading, taps", [(float("nan"), TAPS), (0.01, TAPS[::-1])])
def test_code_of_garbled_input_fails(reading, taps):
    with pytest.raises(ValueError):
        pkbench.code_of(reading, taps)


TABLE = SimpleNamespace(LAW={(0, 0): ((0.0, 0.0), (40.0, 200.0)), (1, 0): ((0.0, 0.0), (100.0, 200.0)),
                             (2, 0): ((0.0, 0.0), (300.0, 200.0))})


def test_start_range_is_the_lowest_that_reaches_the_peak():
    assert pkbench.start_range(20, 0, TABLE) == 0
    assert pkbench.start_range(60, 0, TABLE) == 1
    assert pkbench.start_range(311, 0, TABLE) == 2


def test_predicted_reading_follows_the_law():
    assert pkbench.predicted_reading(20, 0, 0, TABLE) == pytest.approx(100.0)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert pkbench.worst({"a": -7.0, "b": 3.0}) == ("a", 7.0)
    assert pkbench.worst({"b": 3.0, "a": -7.0}) == ("a", 7.0)
    assert pkbench.worst({"a": 2.0, "b": 9.0}) == ("b", 9.0)


@pytest.mark.parametrize("errors", [{}, {"a": float("nan")}, {"a": 1.0, "b": math.inf}])
def test_worst_of_nothing_or_garbage_fails(errors):
    with pytest.raises(ValueError):
        pkbench.worst(errors)


def fake_results(p_decoded, d_decoded):
    readings = {}
    for peak in pkbench.PEAKS_MV:
        for pol in pkbench.POLARITIES:
            readings[("pilot_p", peak, pol)] = {"decoded_mv": p_decoded(peak, pol), "code": 30}
            readings[("pilot_d", peak, pol)] = {"decoded_mv": d_decoded(peak, pol), "code": 30}
    die = SimpleNamespace(baselines={(0, 0): {"hold_mv": 1.0, "code": 9}},
                          references={(0, 0): {"reading_mv": 80.0, "refused": 1}}, sar={})
    return {1: (die, readings)}


def test_figures_take_the_worst_error_and_the_p_d_difference():
    results = fake_results(lambda peak, pol: peak * (1.08 if (peak, pol) == (30, 1) else 1.0),
                           lambda peak, pol: peak * (0.95 if (peak, pol) == (125, 0) else 1.0))
    figures = pkbench.figures_of(results)
    assert figures["error_pct"] == pytest.approx(8.0)
    assert figures["pd_difference_pct"] == pytest.approx(8.0)
    assert figures["s1_pilot_d_125mv_pol0_error_pct"] == pytest.approx(-5.0)
    assert figures["s1_baseline_r0_pol0_code"] == 9
    assert figures["s1_reference_r0_pol0_mv"] == 80.0
    assert figures["s1_reference_r0_pol0_refused"] == 1


def test_an_over_range_reading_fails_the_figure():
    results = fake_results(lambda peak, pol: math.inf if peak == 125 else peak, lambda peak, pol: peak)
    with pytest.raises(ValueError):
        pkbench.figures_of(results)


# zero-drift solve

def test_period_mean_of_a_sawtooth():
    time = np.linspace(0, 4e-9, 4001)
    wave = (time % pklaw.PERIOD) / pklaw.PERIOD
    assert pklaw.period_mean(time, wave, 1e-9) == pytest.approx(0.5, abs=1e-3)
    assert pklaw.period_mean(time, 3 + 0 * time, 0.5e-9) == pytest.approx(3.0)


def test_period_mean_outside_the_run_fails():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        pklaw.period_mean(time, time, 2e-9)


def test_drift_is_taken_one_period_apart_at_the_same_phase():
    time = np.linspace(0, 5e-9, 5001)
    hold = 0.2 + 1e6 * time
    start, change = pklaw.drift(time, hold, 0.1e-9)
    assert start == pytest.approx(0.2 + 1e6 * 2.1e-9)
    assert change == pytest.approx(1e6 * pklaw.PERIOD)


def test_zero_drift_interpolates_in_either_order():
    assert pklaw.zero_drift([(0.10, 2e-3), (0.20, -2e-3)]) == pytest.approx(0.15)
    assert pklaw.zero_drift([(0.20, -1e-3), (0.10, 3e-3)]) == pytest.approx(0.175)


def test_zero_drift_uses_the_nearest_pair():
    points = [(0.0, 10e-3), (0.14, 1e-3), (0.16, -1e-3), (0.3, -3e-3)]
    assert pklaw.zero_drift(points) == pytest.approx(0.15)


@pytest.mark.parametrize("points", [[(0.1, 1e-3)], [(0.1, 1e-3), (0.2, 2e-3)], [(0.1, float("nan")), (0.2, -1e-3)]])
def test_zero_drift_without_a_bracket_fails(points):
    with pytest.raises(ValueError):
        pklaw.zero_drift(points)


def test_search_finds_an_exponential_rectifier_zero():
    settled = 0.25

    def measure(hold):
        # charge falls exponentially with the hold, the bleed is nearly constant
        return hold, 1e-3 * (math.exp((settled - hold) / 0.034) - 1)

    samples = pklaw.search(measure, 0.15, runs=8)
    assert pklaw.zero_drift(samples) == pytest.approx(settled, abs=0.5e-3)
    assert len(samples) <= 8


def test_sar_path_finds_the_code_of_each_reading():
    for reading in (-0.5, -3.2e-3, 0.0, 12.3e-3, 40e-3, 54.99e-3, 1.0):
        assert pkbench.sar_path(reading, TAPS)[2] == pkbench.code_of(reading, TAPS)


def test_sar_path_follows_forced_decisions():
    trials, decisions, code = pkbench.sar_path(0.0125, TAPS, forced=(1,))
    assert trials[0] == 32 and decisions[0] == 1
    assert code == 32
    assert trials[1] == 48


def test_search_stops_at_a_narrow_bracket_from_two_runs():
    calls = []

    def measure(hold):
        calls.append(hold)
        return hold, 0.05 * (0.2 - hold)

    samples = pklaw.search(measure, 0.198, second=0.004, width=0.005)
    assert len(calls) == 2
    assert pklaw.zero_drift(samples) == pytest.approx(0.2)


def test_bracket_width():
    assert pklaw.bracket([(0.1, 1e-3), (0.3, -1e-3), (0.15, 2e-3)]) == pytest.approx(0.15)
    assert pklaw.bracket([(0.1, 1e-3), (0.2, 2e-3)]) == math.inf
