import numpy as np
import pytest

from laokeen import offset

SUBCKT = """* cell
.subckt slicer inp inn thp thn clk q qb vdd vss
N1 an inp ptail vss nmos_lvt l=21n nfin=100 m=1
N2 ap inn ptail vss nmos_lvt l=21n nfin=25
+ m=4
N3 q sn vdd vdd pmos_lvt l=21n nfin=4 m=1
R1 vdd an {1600*rscale} m=1
C1 an vss {cwire*cscale} m=1
.ends
.subckt latch d clk clkb q vdd vss
N1 x clk d vss nmos_lvt l=21n nfin=2 m=1
.ends
"""


class SigmaAsDrawn:
    """Stands in for a generator and returns the sigma that it is asked for."""

    def normal(self, mean, sigma):
        return mean + sigma


# trip from decisions

def test_trip_between_the_levels_that_straddle_it():
    levels = offset.staircase()
    found, misses = offset.trip(levels, levels > 3.3e-3)
    assert found == pytest.approx(3.25e-3, abs=0.26e-3)
    assert misses == 0
    found, _ = offset.trip(levels, levels > -16e-3)
    assert found == pytest.approx(-16e-3, abs=offset.COARSE_STEP / 2 + 1e-6)


def test_trip_tolerates_one_dithered_decision():
    levels = offset.staircase()
    decided = levels > 2e-3
    decided[np.argmax(levels > 2e-3) + 1] = False
    found, misses = offset.trip(levels, decided)
    assert found == pytest.approx(2.25e-3, abs=0.6e-3)
    assert misses == 1


def test_trip_with_the_decision_sense_swapped_fails():
    levels = offset.staircase()
    with pytest.raises(ValueError):
        offset.trip(levels, levels < 2e-3)


def test_trip_beyond_the_staircase_is_infinite_and_clamped():
    levels = offset.staircase()
    low, _ = offset.trip(levels, np.ones(len(levels), dtype=bool))
    high, _ = offset.trip(levels, np.zeros(len(levels), dtype=bool))
    assert low == -np.inf and high == np.inf
    clamped, outside = offset.clamp([1e-3, high, low])
    assert list(clamped) == [1e-3, offset.COARSE_SPAN, -offset.COARSE_SPAN]
    assert outside == 2


def test_trip_rejects_garbled_input():
    with pytest.raises(ValueError):
        offset.trip([0.0, 1e-3], [True])
    with pytest.raises(ValueError):
        offset.trip([1e-3, 0.0, 2e-3], [False, True, True])


def test_decisions_read_q_late_in_each_cycle():
    time = np.linspace(0, 400e-12, 401)
    q = np.where((time > 150e-12) & (time < 260e-12), 0.7, 0.0)
    qb = 0.7 - q
    decided, equal = offset.decisions(time, q, qb, 0.7, np.array([100e-12, 200e-12, 300e-12]))
    assert list(decided) == [False, True, False]
    assert equal == 0
    _, equal = offset.decisions(time, q, q, 0.7, np.array([100e-12, 200e-12]))
    assert equal == 2


# statistic

def test_three_sigma_adds_the_mean():
    assert offset.three_sigma([2e-3, 4e-3, 6e-3]) == pytest.approx(4e-3 + 3 * 2e-3)
    assert offset.three_sigma([-2e-3, -4e-3, -6e-3]) == pytest.approx(10e-3)


def test_three_sigma_rejects_too_few_or_missing_values():
    with pytest.raises(ValueError):
        offset.three_sigma([1e-3])
    with pytest.raises(ValueError):
        offset.three_sigma([1e-3, np.nan, 2e-3])


@pytest.mark.parametrize("middle, top", [(9.0, 11.5), (11.5, 9.0)])
def test_error_figure_is_the_worse_code(middle, top):
    figures = {"error_mid_3sigma_mv": middle, "error_top_3sigma_mv": top}
    assert offset.error_figure(figures) == 11.5


def test_error_figure_needs_both_codes():
    with pytest.raises(KeyError):
        offset.error_figure({"error_mid_3sigma_mv": 9.0})


# mismatch copies

def test_mismatch_sigma_scales_with_fins_and_multiplier():
    lines = offset.subcircuit(SUBCKT, "slicer")
    copy, shifts = offset.with_mismatch(lines, "slicer_s1", SigmaAsDrawn())
    assert shifts["N1"] == pytest.approx(1.5e-3)
    assert shifts["N2"] == pytest.approx(1.5e-3)
    assert shifts["N3"] == pytest.approx(7.5e-3)
    assert copy[0].split()[:2] == [".subckt", "slicer_s1"]
    assert sum("delvtrand=" in line for line in copy) == 3
    assert any(line.startswith("R1 ") and "delvtrand" not in line for line in copy)


def test_mismatch_draws_repeat_for_a_seed():
    lines = offset.subcircuit(SUBCKT, "slicer")
    _, first = offset.with_mismatch(lines, "a", np.random.default_rng(3))
    _, again = offset.with_mismatch(lines, "b", np.random.default_rng(3))
    _, other = offset.with_mismatch(lines, "c", np.random.default_rng(4))
    assert first == again
    assert first != other


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(ValueError):
        offset.subcircuit(SUBCKT, "ladder")
    with pytest.raises(ValueError):
        offset.subcircuit(".subckt slicer a b\nN1 a b b b nmos_lvt nfin=2\n", "slicer")
    with pytest.raises(ValueError):
        offset.with_mismatch([".subckt slicer a b", "R1 a b 1k", ".ends"], "x", SigmaAsDrawn())
    with pytest.raises(ValueError):
        offset.with_mismatch([".subckt slicer a b", "N1 a b b b nmos_lvt l=21n", ".ends"], "x", SigmaAsDrawn())
    with pytest.raises(ValueError):
        offset.with_mismatch([".subckt slicer a b", "N1 a b b b nmos_lvt nfin=2 delvtrand=0", ".ends"], "x",
                             SigmaAsDrawn())


# stimulus

def test_staircase_rises_and_is_fine_near_zero():
    levels = offset.staircase()
    assert np.all(np.diff(levels) > 0)
    assert levels[0] == pytest.approx(-offset.COARSE_SPAN)
    assert levels[-1] == pytest.approx(offset.COARSE_SPAN)
    near = levels[np.abs(levels) <= offset.FINE_SPAN]
    assert np.allclose(np.diff(near), offset.FINE_STEP)


def pwl_values(text, at):
    numbers = np.array(text.split(), dtype=float)
    return np.interp(at, numbers[0::2], numbers[1::2])


def test_staircase_inputs_carry_the_threshold_and_level_with_inp_above_inn():
    levels = offset.staircase()
    at = offset.sample_times(len(levels)) - 0.85 * offset.PERIOD
    plus = pwl_values(offset.staircase_pwl(0.5, 0.15, levels, +1), at)
    minus = pwl_values(offset.staircase_pwl(0.5, 0.15, levels, -1), at)
    assert np.allclose(plus - minus, 0.15 + levels, atol=1e-6)
    assert np.allclose((plus + minus) / 2, 0.5, atol=1e-6)


def test_ladder_bits_lsb_first():
    assert offset.ladder_bits(1) == ["vdd", "vss", "vss", "vss", "vss", "vss"]
    assert offset.ladder_bits(32) == ["vss", "vss", "vss", "vss", "vss", "vdd"]
    with pytest.raises(ValueError):
        offset.ladder_bits(64)


def test_record_marks_each_row_against_the_limit(tmp_path):
    row = {"mean_mv": -1.0, "sigma_mv": 3.0, "three_sigma_mv": 10.0, "worst_mv": 9.0, "beyond": 0,
           "nominal_spread_mv": 0.0}
    summary = {"data": row, "error_top": row | {"three_sigma_mv": 12.5}}
    path = tmp_path / "sweep.md"
    batches = [(1, 20, {"data": 10.0, "error_mid": 11.0, "error_top": 12.5})]
    offset.record(path, {"tt": (summary, batches, 100.0)}, list(range(1, 201)))
    lines = path.read_text().splitlines()
    assert lines[0] == "# Slicer offset sweep"
    assert any(line.startswith("| tt | data |") and line.endswith("| yes |") for line in lines)
    assert any(line.startswith("| tt | error top |") and line.endswith("| no |") for line in lines)
    assert "| tt | 1 to 20 | 10.00 | 11.00 | 12.50 |" in lines


def test_data_offset_counts_from_zero_and_error_offset_from_the_nominal_circuit():
    assert offset.reference(None, 5e-3) == 0.0
    assert offset.reference(63, 5e-3) == 5e-3


SINGULAR = "Warning: singular matrix:  check nodes n.xs7.n20#t and qb_s7\n\n"


@pytest.mark.parametrize("method", ["Dynamic gmin", "Source"])
def test_a_singular_operating_point_passes_only_when_stepping_solved_it(tmp_path, method):
    solved = tmp_path / "solved.log"
    solved.write_text(SINGULAR + f"Note: Starting {method.lower()} stepping\nNote: {method} stepping completed\n")
    assert "completed" in offset.recovered(solved)
    for name, text in (("unsolved", SINGULAR),
                       ("failed", SINGULAR + f"Note: Starting {method.lower()} stepping\nWarning: {method.lower()} stepping failed\n"),
                       ("aborted", solved.read_text() + "Error: Timestep too small\n")):
        log = tmp_path / f"{name}.log"
        log.write_text(text)
        with pytest.raises(RuntimeError):
            offset.recovered(log)
