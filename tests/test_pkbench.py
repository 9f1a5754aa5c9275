import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from laokeen import decode, ladder_table, pkbench, pklaw

LADDER_PINS = ("rd0 rd1 rd2 rd3 rd4 rd5 th0 th1 th2 th3 th4 th5 rf0 rf1 rf2 rf3 "
               "vref rdp rdn thp thn rfp rfn rfm mid vdd vss")
READING_BITS = "\n".join(f"N{10 + bit} rsel rd{bit} vss vss nmos_lvt l=21n nfin=2 m=1" for bit in range(6))
REFERENCE_BITS = "\n".join(f"N{20 + bit} fon rf{bit} vss vss nmos_lvt l=21n nfin=2 m=1" for bit in range(4))
NETLIST = f""".subckt pkdet a b vdd vss
N1 a b vss vss nmos_lvt l=21n nfin=4 m=1 asej='4 *2.145e-16'
N2 b a vss vss nmos_lvt l=21n nfin=16 m=1
R1 a b {{1k*rscale}} m=1
.ends
.subckt ladder {LADDER_PINS}
N1 rb_out vref rb_tail vss nmos_lvt l=21n nfin=16 m=1
N2 rtop rb_out vdd vdd pmos_lvt l=21n nfin=60 m=1
N3 rdp rsel rtop vss nmos_lvt l=21n nfin=8 m=1
N4 rdn rsel vss vss nmos_lvt l=21n nfin=8 m=1
{READING_BITS}
N5 ftop fb_out vdd vdd pmos_lvt l=21n nfin=240 m=1
R2 ftop rfp {{1k*rscale}} m=1
N6 rfp fon rfm vss nmos_lvt l=21n nfin=48 m=1
N7 rfm fon rfn vss nmos_lvt l=21n nfin=48 m=1
R3 rfn vss {{1k*rscale}} m=1
{REFERENCE_BITS}
N8 thp th0 mid vss nmos_lvt l=21n nfin=2 m=1
N9 fb_out vref fb_tail vss nmos_lvt l=21n nfin=64 m=1
.ends
.subckt cmp inp inn vdd vss
N1 x inp ta vdd pmos_lvt l=21n nfin=64 m=2
.ends
.subckt slicer inp inn vdd vss
N1 x inp tail vss nmos_lvt l=21n nfin=160 m=1
.ends slicer
"""


# netlist

def shifts_of(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_copies_define_each_slicer_on_its_own():
    text = pkbench.copies(NETLIST, "slicer", 2)
    assert ".subckt slicer inp inn vdd vss" in text
    assert ".subckt slicer1 inp inn vdd vss" in text and ".ends slicer1" in text
    assert ".subckt slicer2 inp inn vdd vss" in text and ".ends slicer2" in text
    assert text.count("N1 x inp tail vss") == 3


def test_copies_of_a_missing_cell_fail():
    with pytest.raises(ValueError):
        pkbench.copies(NETLIST, "pi", 2)


LADDER = """.subckt ladder rd0 rf0 vref rdp rfp vdd vss
N1 rtop rb_out vdd vdd pmos_lvt l=21n nfin=60 m=1
R1 rtop rs1 {1k*rscale} m=1
N2 rs1 rd0 rdp vss nmos_lvt l=21n nfin=8 m=1
N3 rb_out vref rb_tail vss nmos_lvt l=21n nfin=16 m=1
C1 rs1 vss {cwire*cscale} m=1
N4 ftop fb_out vdd vdd pmos_lvt l=21n nfin=240 m=1
N5 fs1 fon1 rfp vss nmos_lvt l=21n nfin=48 m=1
R2 ftop fs1 {2k*rscale} m=1
N6 fon1 rf0 vss vss nmos_lvt l=21n nfin=2 m=1
.ends ladder
"""


def test_part_keeps_what_reaches_its_ports_and_stops_at_the_shared_nets():
    text, pins = pkbench.part(LADDER, "ladder", ("rfp",), "ladder_reference")
    assert pins == ["rf0", "rfp", "vdd", "vss"]
    assert text.splitlines()[0] == ".subckt ladder_reference rf0 rfp vdd vss"
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["N4", "N5", "R2", "N6"]
    text, pins = pkbench.part(LADDER, "ladder", ("rdp",), "ladder_reading")
    assert pins == ["rd0", "vref", "rdp", "vdd", "vss"]
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["N1", "R1", "N2", "N3", "C1"]


@pytest.mark.parametrize("cell, ports", [("pi", ("rfp",)), ("ladder", ("rfq",))])
def test_part_of_a_missing_cell_or_pin_fails(cell, ports):
    with pytest.raises(ValueError):
        pkbench.part(LADDER, cell, ports, "cut")


def test_seeded_cells_mark_the_detector_comparator_slicers_and_buffers_only():
    text, shifts = pkbench.seeded_cells(NETLIST, 1)
    assert sorted(shifts) == ["cmp.N1", "ladder.N1", "ladder.N2", "ladder.N5", "ladder.N9", "pkdet.N1", "pkdet.N2",
                              "slicer1.N1", "slicer2.N1", "slicer3.N1", "slicer4.N1"]
    assert "N3 rdp rsel rtop vss nmos_lvt l=21n nfin=8 m=1\n" in text
    # the parts carry the draws of the whole cell
    reference = text[text.index(".subckt ladder_reference"):]
    assert f"N5 ftop fb_out vdd vdd pmos_lvt l=21n nfin=240 m=1 delvtrand={shifts['ladder.N5']:.6g}" in reference
    assert ".subckt ladder_reading rd0 rd1 rd2 rd3 rd4 rd5 vref rdp rdn vdd vss" in text
    # every slicer instance draws its own offset
    assert len({shifts[f"slicer{index}.N1"] for index in range(1, 5)}) == 4


def test_mismatch_is_repeatable_and_differs_between_seeds():
    assert pkbench.seeded_cells(NETLIST, 3) == pkbench.seeded_cells(NETLIST, 3)
    assert shifts_of(pkbench.seeded_cells(NETLIST, 3)[0]) != shifts_of(pkbench.seeded_cells(NETLIST, 4)[0])


def test_mismatch_sigma_scales_with_fins():
    big = "\n".join(f"N{k} a b vss vss nmos_lvt nfin=4 m=1" for k in range(2000))
    small = big.replace("nfin=4", "nfin=1")
    wide = pkbench.mismatch(f".subckt pkdet a\n{big}\n.ends\n", 7, ("pkdet",))[1]
    narrow = pkbench.mismatch(f".subckt pkdet a\n{small}\n.ends\n", 7, ("pkdet",))[1]
    assert np.std(list(narrow.values())) == pytest.approx(15e-3, rel=0.05)
    assert np.std(list(wide.values())) == pytest.approx(7.5e-3, rel=0.05)


def test_mismatch_counts_m():
    shifts = pkbench.seeded_cells(NETLIST, 1)[1]
    assert abs(shifts["cmp.N1"]) < 6 * 15e-3 / math.sqrt(128)


@pytest.mark.parametrize("text", ["", ".subckt other a\nN1 a a a a nmos_lvt nfin=2\n.ends\n",
                                  ".subckt pkdet a\nN1 a a a a nmos_lvt l=21n\n.ends\n.subckt cmp a\n.ends\n"])
def test_mismatch_of_a_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        pkbench.mismatch(text, 1)


def test_mismatch_refuses_a_second_shift():
    text, _ = pkbench.seeded_cells(NETLIST, 1)
    with pytest.raises(ValueError):
        pkbench.mismatch(text, 2)


# conversions

TAPS = ladder_table.reading_taps()


def code_of(hold):
    return max(int(np.searchsorted(TAPS, hold, side="right")) - 1, 0)


@pytest.mark.parametrize("hold", [-0.5, -3.1e-3, 0.0, 9e-3, 40e-3, 0.1, 1.0])
def test_conversion_of_a_steady_hold_is_the_highest_tap_under_it(hold):
    assert pkbench.conversions(lambda decision: hold, TAPS) == (code_of(hold),) * 4


def test_comparator_offset_is_taken_from_the_hold():
    # a comparator that needs 2 mV more reads a 5 mV hold as 3 mV
    assert pkbench.conversions(lambda decision: 5e-3, TAPS, offset=2e-3) == (code_of(3e-3),) * 4
    assert pkbench.conversions(lambda decision: 5e-3, TAPS, offset=-2e-3) == (code_of(7e-3),) * 4


def test_each_decision_takes_its_own_instant():
    # the hold clears the 2 mV tap only on the last decision of the second conversion
    hold = lambda decision: 2.1e-3 if decision == 11 else 1.9e-3
    low, high = code_of(1.9e-3), code_of(2.1e-3)
    assert high == low + 1
    assert pkbench.conversions(hold, TAPS) == (low, high, low, low)


@pytest.mark.parametrize("taps, offset", [(TAPS[:-1], 0.0), (TAPS[::-1], 0.0), (TAPS, math.nan)])
def test_conversion_with_garbled_taps_or_offset_fails(taps, offset):
    with pytest.raises(ValueError):
        pkbench.conversions(lambda decision: 0.0, taps, offset)


def test_periodic_hold_repeats_the_period_from_its_phase():
    period = 2e-9
    time = np.linspace(0, 5e-9, 5001)
    wave = (time % period) / period
    hold_at = pkbench.periodic_hold(time, wave, 2e-9, 0.5e-9, period)
    assert hold_at(0) == pytest.approx(0.25, abs=1e-3)
    assert hold_at(1) == pytest.approx(0.75, abs=1e-3)
    assert hold_at(2) == pytest.approx(0.25, abs=1e-3)


def test_periodic_hold_outside_the_run_fails():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        pkbench.periodic_hold(time, time, 2e-9, 0.0, 2e-9)


# comparator ramp

def ramp_setup(tmp_path, offset_mv, late=False):
    """A comparator that decides high once holdp - holdn exceeds its offset, as its ramp deck asks. A deck that
    stops at its first high decision ends there, shortly after the clock edge, or with late after the sample."""
    names = []

    def run(name, text):
        names.append(name)
        levels = {}
        for side in ("holdp", "holdn"):
            values = re.search(rf"^v{side} {side}r 0 pwl\(([^)]*)\)", text, re.M)[1].split()
            levels[side] = [(float(time), float(value)) for time, value in zip(values[::2], values[1::2])]
        early = "stop when v(ready)" in text
        level_at = lambda at: np.interp(at, *zip(*levels["holdp"])) - np.interp(at, *zip(*levels["holdn"]))
        rows = ["time v(q) v(rdp) v(rdn) v(xlr.rtop)"]
        for index in range(pkbench.RAMP_CYCLES + 1):
            high = 1e3 * level_at(index * 1e-9 + 0.5e-9) > offset_mv
            rows.append(f"{index * 1e-9 + 0.5e-9:.6e} 0.0 0.175 0.175 0.35")
            if early and high:
                stop = index * 1e-9 + (1.2e-9 if late else 0.96e-9 if index == 0 else 0.7e-9)
                rows.append(f"{stop:.6e} 0.7 0.175 0.175 0.35")
                break
            rows.append(f"{index * 1e-9 + 0.95e-9:.6e} {0.7 if high else 0.0} 0.175 0.175 0.35")
        (tmp_path / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return ""
    setup = SimpleNamespace(ngspice=run, includes=lambda: "", folder=tmp_path, vdd=0.7)
    return setup, names


@pytest.mark.parametrize("offset_mv, ramps", [(1.2, ["cmp_coarse", "cmp_fine"]), (-3.1, ["cmp_coarse", "cmp_fine"]),
                                              (7.4, ["cmp_coarse", "cmp_fine"]), (-12.2, ["cmp_coarse", "cmp_fine"]),
                                              (-14.1, ["cmp_coarse", "cmp_next"]),
                                              (26.0, ["cmp_coarse", "cmp_wide", "cmp_centred"]),
                                              (-31.0, ["cmp_coarse", "cmp_next", "cmp_wide", "cmp_centred"])])
def test_comparator_finds_its_offset_on_the_fewest_ramps(tmp_path, offset_mv, ramps):
    setup, names = ramp_setup(tmp_path, offset_mv)
    found = pkbench.comparator(setup, 0.12)
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=0.34)
    assert names == ramps


@pytest.mark.parametrize("offset_mv, step", [(1.2, 9.5), (-3.1, 2.5), (7.4, 18.5), (-12.2, -10.5), (-14.1, -13.5)])
def test_coarse_and_fine_ramps_give_the_offset_of_the_whole_ramp(tmp_path, offset_mv, step):
    setup, _ = ramp_setup(tmp_path, offset_mv)
    assert pkbench.comparator(setup, 0.12)["offset_mv"] == pytest.approx(-5.0 + step * 2 / 3, abs=1e-9)


def test_a_slow_last_decision_runs_the_ramp_whole(tmp_path):
    setup, names = ramp_setup(tmp_path, 1.2, late=True)
    assert pkbench.comparator(setup, 0.12)["offset_mv"] == pytest.approx(-5.0 + 9.5 * 2 / 3, abs=1e-9)
    assert names == ["cmp_coarse", "cmp_coarse_whole", "cmp_fine", "cmp_fine_whole"]


def decided(times, values):
    return np.array(times) * 1e-9, np.array(values)


def test_decisions_of_a_whole_run_are_sampled_each_cycle():
    time, q = decided([0, 0.95, 1.5, 1.95, 2.5, 2.95], [0, 0, 0, 0.7, 0.7, 0.7])
    assert pkbench.decisions_of(time, q, 3, 0.7) == [0, 1, 1]
    assert pkbench.decisions_of(time, q, 3, 0.7, early=True) == [0, 1, 1]


def test_a_run_stopped_after_the_edge_ends_on_a_high_decision():
    assert pkbench.decisions_of(*decided([0, 0.95, 1.95, 2.7], [0.4, 0, 0, 0.7]), 8, 0.7, early=True) == [0, 0, 1]
    assert pkbench.decisions_of(*decided([0, 0.96], [0.4, 0.7]), 8, 0.7, early=True) == [1]


def test_a_run_stopped_before_the_next_edge_gives_no_decisions():
    assert pkbench.decisions_of(*decided([0, 0.95, 1.95, 2.3], [0, 0, 0, 0.7]), 8, 0.7, early=True) is None


def test_a_short_run_that_was_not_to_stop_fails():
    with pytest.raises(ValueError):
        pkbench.decisions_of(*decided([0, 0.95, 1.95, 2.7], [0, 0, 0, 0.7]), 8, 0.7)


@pytest.mark.parametrize("level, up, expected", [(-1.0, False, -1.0), (-1.0, True, -1.0), (0.1, True, 1 / 3),
                                                 (0.1, False, -1 / 3), (15.0, True, 15.0), (-13.2, False, -13.0 - 2 / 3)])
def test_fine_levels_keep_the_grid_of_the_whole_ramp(level, up, expected):
    assert pkbench.on_grid(level, up) == pytest.approx(expected, abs=1e-9)


def test_an_early_ramp_deck_stops_on_q_after_the_first_decision():
    setup = SimpleNamespace(includes=lambda: "", vdd=0.7)
    levels, points = pkbench.ramp_points(-1.0, 1.0, 4)
    early = pkbench.comparator_deck(setup, "cmp_fine comparator offset", 0.12, points, early=True)
    assert re.search(r"^bready ready 0 v = v\(q\) \* u\(time - 9\.5e-10\)$", early, re.M)
    assert re.search(r"^stop when v\(ready\) > 0\.6300$", early, re.M)
    assert early.index("stop when") < early.index("\nrun")
    whole = pkbench.comparator_deck(setup, "cmp_fine comparator offset", 0.12, points)
    assert "ready" not in whole and "stop when" not in whole


def test_flip_is_midway_between_the_last_low_and_first_high():
    assert pkbench.flip([-2.0, -1.0, 0.0, 1.0], [0, 0, 1, 1]) == pytest.approx(-0.5)
    assert pkbench.flip([-2.0, -1.0, 0.0, 1.0], [0, 0, 0, 1]) == pytest.approx(0.5)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 1, 1]])
def test_flip_without_one_clean_change_fails(decisions):
    with pytest.raises(ValueError):
        pkbench.flip([-2.0, -1.0, 0.0, 1.0], decisions)


def test_ramp_steps_once_a_cycle_ahead_of_the_edge():
    levels, points = pkbench.ramp_points(-3.0, 3.0, 4)
    assert levels == pytest.approx([-3e-3, -1e-3, 1e-3, 3e-3])
    assert points[0] == (0.0, pytest.approx(-3e-3))
    assert points[1][0] == pytest.approx(1.1e-9) and points[2][0] == pytest.approx(1.12e-9)
    assert points[2][1] == pytest.approx(-1e-3)


# calibration choices

@pytest.mark.parametrize("peak, code", [(10, 1), (14, 1), (20, 2), (21.875, 3), (125, 10), (400, 15)])
def test_first_amplitude_is_at_or_below_the_peak(peak, code):
    assert pkbench.first_amplitude_code(peak) == code


def test_next_reference_walks_up_to_the_first_point_above():
    assert pkbench.next_reference({}, 40.0, 3) == 3
    assert pkbench.next_reference({3: 30.0}, 40.0, 3) == 4
    assert pkbench.next_reference({3: 30.0, 4: 38.0}, 40.0, 3) == 5
    assert pkbench.next_reference({3: 30.0, 4: 38.0, 5: 47.0}, 40.0, 3) is None


def test_next_reference_walks_down_to_the_point_below():
    assert pkbench.next_reference({3: 45.0}, 40.0, 3) == 2
    assert pkbench.next_reference({3: 45.0, 2: 41.0}, 40.0, 3) == 1
    # below code 1 the decode goes towards (0, 0)
    assert pkbench.next_reference({3: 45.0, 2: 41.0, 1: 40.5}, 40.0, 3) is None


def test_next_reference_stops_at_a_top_code_or_the_last_amplitude():
    assert pkbench.next_reference({3: 30.0, 4: None}, 40.0, 3) is None
    assert pkbench.next_reference({15: 30.0}, 40.0, 15) is None


def test_next_reference_stops_where_the_hold_saturates():
    assert pkbench.next_reference({10: 73.0, 11: 73.0}, 74.0, 10) is None
    assert pkbench.next_reference({10: 73.0, 11: 75.0}, 74.0, 10) is None
    assert pkbench.next_reference({10: 60.0, 11: 73.0}, 74.0, 10) == 12


def test_table_ends_before_the_first_top_code():
    points = {2: 35.0, 1: 28.0, 3: None, 4: 90.0}
    assert pkbench.table(points) == ((14.0, 28.0), (17.5, 35.0))


def test_table_ends_where_the_hold_saturates():
    assert pkbench.table({1: 28.0, 2: 35.0, 3: 36.0, 4: 60.0}) == ((14.0, 28.0), (17.5, 35.0))


def test_table_from_nothing_above_the_baseline_fails():
    with pytest.raises(ValueError):
        pkbench.table({1: 0.0, 2: 27.0})


# figures

def worst_cases():
    return [({"a": -7.0, "b": 3.0}, ("a", 7.0)), ({"b": 3.0, "a": -7.0}, ("a", 7.0)),
            ({"a": 2.0, "b": 9.0}, ("b", 9.0)), ({"b": 9.0, "a": 2.0}, ("b", 9.0))]


@pytest.mark.parametrize("errors, expected", worst_cases())
def test_worst_takes_the_largest_magnitude_in_either_order(errors, expected):
    assert pkbench.worst(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"a": math.nan}, {"a": 1.0, "b": math.inf}, {"a": None}])
def test_worst_of_nothing_or_garbage_fails(errors):
    with pytest.raises(ValueError):
        pkbench.worst(errors)


def fake_die(decoded):
    readings = {key: {"range": 0, "decoded_mv": value, "reading_mv": 2 * value, "codes": (20,) * 4}
                for key, value in decoded.items()}
    return SimpleNamespace(readings=readings, chain={"gain": 9.5, "stage_mv": 300.0, "reference_top_mv": 341.0,
                                                    "reference_scale": 0.99},
                           comparator={"offset_mv": -0.8, "top_mv": 345.0},
                           baselines={(0, 0): {"hold_mv": 1.2, "codes": (8, 8, 9, 9)}},
                           references={(0, 0, "pilot_p"): {2: 35.0, 3: None}})


def test_figures_take_the_worst_error_and_the_shape_spread():
    first = fake_die({("long", "pilot_p", 20, 0): 21.0, ("short", "pilot_p", 20, 0): 20.2})
    second = fake_die({("long", "pilot_d", 125, 1): 117.5, ("short", "pilot_d", 125, 1): 120.0})
    for dies in ({1: first, 2: second}, {2: second, 1: first}):
        figures = pkbench.figures_of(dies)
        assert figures["error_pct"] == pytest.approx(6.0)
        assert figures["shape_spread_pct"] == pytest.approx(4.0)
        assert figures["s1_error_pct"] == pytest.approx(5.0)
        assert figures["s1_pilot_p_short_20mv_pol0_error_pct"] == pytest.approx(1.0)
        assert figures["s2_pilot_d_long_125mv_pol1_error_pct"] == pytest.approx(-6.0)
    assert figures["s1_baseline_r0_pol0_code"] == pytest.approx(8.5)
    assert figures["s1_reference_r0_pol0_pilot_p_17.5mv"] == 35.0
    assert figures["s1_reference_r0_pol0_pilot_p_21.9mv"] == math.inf
    assert figures["s1_chain_gain"] == 9.5
    assert figures["s1_comparator_offset_mv"] == -0.8


def test_an_over_range_reading_fails_the_figures():
    die = fake_die({("long", "pilot_p", 20, 0): math.inf, ("short", "pilot_p", 20, 0): 20.0})
    with pytest.raises(ValueError):
        pkbench.figures_of({1: die})


def test_figures_without_both_shapes_fail():
    with pytest.raises(ValueError):
        pkbench.figures_of({1: fake_die({("long", "pilot_p", 20, 0): 20.0})})


def test_quick_scope_reaches_both_ends_patterns_and_polarities():
    items = [item for seed in pkbench.SEEDS for item in pkbench.scope(seed, False)]
    peaks, patterns, polarities = zip(*items)
    assert min(peaks) == 20 and max(peaks) == 125
    assert set(patterns) == set(pkbench.PATTERNS) and set(polarities) == set(pkbench.POLARITIES)
    assert len(pkbench.scope(1, True)) == len(pkbench.SWEEP_PEAKS_MV) * 4
    with pytest.raises(ValueError):
        pkbench.scope(6, False)


# failed seeds

def fake_run(monkeypatch, tmp_path, failing):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setattr(pkbench, "pulse_shapes", lambda *args: {"long": [0, 1, 0], "short": [0, 1, 0]})

    def seed_run(setup, seed, pulses, hints, full):
        setup.cpu = 10.0 * seed
        if seed in failing:
            raise RuntimeError("ngspice failed: Timestep too small")
        return fake_die({("long", "pilot_p", 20, 0): 20.5 + seed / 10, ("short", "pilot_p", 20, 0): 20.0})

    monkeypatch.setattr(pkbench, "seed_run", seed_run)
    return pkbench.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, (1, 2, 3), False, 1)


def test_a_failed_seed_is_reported_and_left_out(monkeypatch, tmp_path, capsys):
    figures, failures = fake_run(monkeypatch, tmp_path, {2})
    assert list(failures) == [2] and "Timestep too small" in failures[2]
    assert figures["failed_seeds"] == 1
    assert figures["error_pct"] == pytest.approx(4.0)
    assert figures["s2_cpu_seconds"] == 20.0 and figures["s3_singular_op_runs"] == 0
    assert "s2_error_pct" not in figures
    assert "seed 2 failed" in capsys.readouterr().err
    runs = {"tt": (figures, failures), "ss": (figures, failures)}
    text = pkbench.record(runs, (1, 2, 3), "python -m laokeen.pkbench")
    assert text.count("| 2 | failed: RuntimeError: ngspice failed: Timestep too small | | | |") == 2
    assert "## tt" in text and "## ss" in text
    assert "| Worst reading error (%) | 4.00 |" in text
    assert "Generated by `make pkdet-sweep`" in text


def test_every_seed_failing_gives_no_error(monkeypatch, tmp_path):
    figures, failures = fake_run(monkeypatch, tmp_path, {1, 2, 3})
    assert len(failures) == 3 and "error_pct" not in figures


@pytest.mark.parametrize("failing, code", [(set(), 0), ({3}, 1), ({1, 2, 3}, 1)])
def test_main_exits_non_zero_when_a_seed_fails(monkeypatch, tmp_path, capsys, failing, code):
    monkeypatch.setattr(pkbench.corners, "from_signoff", lambda: (tmp_path / "header.spice",
                                                                  tmp_path / "cells.spice", tmp_path, "tt", 0.7))
    real_run = pkbench.run
    monkeypatch.setattr(pkbench, "run", lambda header, netlist, folder, corner, vdd, seeds, full, parallel:
                        real_run(header, netlist, folder, corner, vdd, (1, 2, 3), full, 1))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setattr(pkbench, "pulse_shapes", lambda *args: {})

    def seed_run(setup, seed, pulses, hints, full):
        if seed in failing:
            raise decode.OverRange("over range", None)
        return fake_die({("long", "pilot_p", 20, 0): 20.0, ("short", "pilot_p", 20, 0): 20.4})

    monkeypatch.setattr(pkbench, "seed_run", seed_run)
    assert pkbench.main(["--quick"]) == code
    printed = "\n" + capsys.readouterr().out
    assert f"\nfailed_seeds = {len(failing)}\n" in printed
    assert ("\nerror_pct = 2\n" in printed) == (len(failing) < 3)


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


def test_search_stops_at_a_narrow_bracket_from_two_runs():
    calls = []

    def measure(hold):
        calls.append(hold)
        return hold, 0.05 * (0.2 - hold)

    samples = pklaw.search(measure, 0.198, second=0.004, width=0.005)
    assert len(calls) == 2
    assert pklaw.zero_drift(samples) == pytest.approx(0.2)


def rectifier(settled, slope=0.3, bleed=1.5e-3):
    """Drift per period that follows the hold below the settled level and levels off at the bleed above it."""
    def measure(hold):
        below = settled - hold
        if below >= 0:
            return hold, slope * below
        return hold, -bleed * (1 - math.exp(slope * below / bleed))
    return measure


@pytest.mark.parametrize("offset", [-20e-3, -4e-3, -1e-3, 0.5e-3, 3e-3, 15e-3])
def test_newton_settles_a_rectifier_from_either_side(offset):
    samples = pkbench.newton(rectifier(0.15), 0.15 + offset, slope=0.3)
    assert pklaw.zero_bracketed(samples)
    assert pklaw.bracket(samples) <= pkbench.SETTLE_WIDTH or abs(samples[-1][1]) < pklaw.DRIFT_TOLERANCE
    assert pklaw.zero_drift(samples) == pytest.approx(0.15, abs=0.1e-3)
    assert len(samples) <= 6


def test_newton_closes_a_near_start_in_two_runs_with_the_right_slope():
    samples = pkbench.newton(rectifier(0.15), 0.149, slope=0.3)
    assert len(samples) == 2
    assert samples[1][0] == pytest.approx(0.149 + 1e-3 + pkbench.MARGIN + pkbench.MARGIN_FRACTION * 1e-3)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_newton_with_a_slope_wrong_by_two_still_settles(factor):
    samples = pkbench.newton(rectifier(0.15), 0.146, slope=0.3 * factor)
    assert pklaw.zero_drift(samples) == pytest.approx(0.15, abs=0.1e-3)
    assert len(samples) <= 5


def test_newton_stops_at_its_run_limit():
    calls = []

    def measure(hold):
        calls.append(hold)
        return hold, 1e-3
    samples = pkbench.newton(measure, 0.1, runs=4)
    assert len(calls) == 4 and not pklaw.zero_bracketed(samples)


def test_next_hold_steps_by_drift_over_slope_and_past_the_zero():
    assert pkbench.next_hold([(0.1, 0.3e-3)], 0.3) == pytest.approx(0.1 + 1e-3 + 0.3e-3 + 0.25e-3)
    assert pkbench.next_hold([(0.1, -0.3e-3)], 0.3, bleed=0.0) == pytest.approx(0.1 - 1e-3 - 0.3e-3 - 0.25e-3)
    assert pkbench.next_hold([(0.1, 0.3e-3)], 0.6) == pytest.approx(0.1 + 0.5e-3 + 0.3e-3 + 0.125e-3)


def test_next_hold_takes_the_secant_of_the_two_nearest():
    samples = [(0.100, 1.2e-3), (0.104, 0.4e-3), (0.08, 9e-3)]
    assert pkbench.next_hold(samples, 0.3) == pytest.approx(0.104 + 2e-3 + pkbench.MARGIN)
    assert pkbench.next_hold(samples[::-1], 0.3) == pytest.approx(0.104 + 2e-3 + pkbench.MARGIN)


def test_next_hold_below_the_hold_steps_at_no_more_than_the_given_slope():
    samples = [(0.090, 6.4e-3), (0.104, 0.4e-3)]
    assert pkbench.next_hold(samples, 0.2) == pytest.approx(0.104 + 2e-3 + pkbench.MARGIN)
    above = [(0.110, -0.4e-3), (0.111, -0.9e-3)]
    assert pkbench.next_hold(above, 0.2) == pytest.approx(0.110 - 0.8e-3 - pkbench.MARGIN - 0.2e-3)


def test_next_hold_walks_down_from_the_bleed_in_doubling_steps():
    first = pkbench.next_hold([(0.2, -1.5e-3)], 0.3)
    second = pkbench.next_hold([(0.2, -1.5e-3), (first, -1.5e-3)], 0.3)
    assert first == pytest.approx(0.2 - 5e-3 - pkbench.MARGIN)
    assert first - second == pytest.approx(10e-3 + pkbench.MARGIN)


def test_next_hold_stays_inside_a_bracket():
    brackets = ([(0.10, 2e-3), (0.20, -0.5e-3)], [(0.20, -0.5e-3), (0.10, 2e-3)], [(0.10, 0.2e-3), (0.20, -1.5e-3)])
    for samples in brackets:
        assert 0.10 < pkbench.next_hold(samples, 0.3) < 0.20


@pytest.mark.parametrize("samples, slope", [([], 0.3), ([(0.1, 1e-3)], 0.0), ([(0.1, 1e-3)], float("nan"))])
def test_next_hold_without_samples_or_slope_fails(samples, slope):
    with pytest.raises(ValueError):
        pkbench.next_hold(samples, slope)


def test_slope_is_taken_across_the_narrowest_bracket():
    samples = [(0.10, 6e-3), (0.16, -1.0e-3), (0.14, 0.3e-3), (0.145, -0.2e-3)]
    assert pkbench.slope_of(samples) == pytest.approx(0.1)
    assert pkbench.slope_of(samples[::-1]) == pytest.approx(0.1)
    assert pkbench.slope_of([(0.1, 1e-3), (0.2, 0.5e-3)]) is None
    assert pkbench.slope_of([(0.1, 1e-3), (0.2, float("nan"))]) is None


def die(hints):
    return pkbench.Die(None, 1, {}, hints, {"gate": 0.12, "holdn": 0.118})


def test_expected_hold_takes_the_die_own_gain_then_range_0_scaled_then_the_guess():
    assert die({("gain", 1): 0.5, ("gain", 0): 2.0}).expected(("long",), 100, 1) == pytest.approx(50)
    assert die({("gain", 0): 2.0}).expected(("long",), 100, 1) == pytest.approx(2.0 * 0.5 * 100)
    assert die({("gain", 0): 2.0}).expected(("long",), 100, 2) == pytest.approx(2.0 * 0.2 * 100)
    assert die({}).expected(("long",), 100, 1) == pytest.approx(pkbench.GAIN_GUESS[1] * 100)
    assert die({("long",): 7.0}).expected(("long",), 100, 1) == 7.0


def test_a_hold_is_guessed_until_the_die_has_read_its_range():
    reading = die({("gain", 0): 2.0, ("long",): 7.0})
    assert reading.guessed(("long",), 0) and reading.guessed(("short",), 0)
    reading.learn(("long",), 30.0, 20.0, 0)
    assert not reading.guessed(("short",), 0) and reading.guessed(("short",), 1)
    assert reading.hints[("gain", 0)] == pytest.approx(1.5)


def test_die_starts_from_the_chain_gate_and_holdn():
    reading = die({})
    assert (reading.gate, reading.holdn) == (0.12, 0.118)
    with pytest.raises(KeyError):
        pkbench.Die(None, 1, {}, {}, {"gate": 0.12})


def test_pulses_run_at_the_bench_step_and_each_channel_stop(monkeypatch, tmp_path):
    asked = []

    def pulse(bench, channel, stop, step):
        asked.append((channel, stop, step))
        time = np.arange(0, stop, 1e-12)
        return time, np.exp(-((time - 0.5e-9) / 20e-12) ** 2)
    monkeypatch.setattr(pkbench.characterise, "pulse", pulse)
    shapes = pkbench.pulse_shapes(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)
    assert sorted(asked) == [("ch_long", 3.4e-9, 4e-12), ("ch_short", 2.4e-9, 4e-12)]
    assert set(shapes) == {"long", "short"}


def test_bracket_width():
    assert pklaw.bracket([(0.1, 1e-3), (0.3, -1e-3), (0.15, 2e-3)]) == pytest.approx(0.15)
    assert pklaw.bracket([(0.1, 1e-3), (0.2, 2e-3)]) == math.inf


# chain run

def fake_setup(log):
    return SimpleNamespace(ngspice=lambda name, text: log, includes=lambda: "", folder=None, vdd=0.7)


def test_chain_reads_gain_operating_point_and_reference_top():
    log = "last_stage 0.312\nreference_top 0.3412 0.3294 0.0118\nfollower_gate 0.2 0.118\nchain_gain = 9.750000e+00\n"
    chain = pkbench.chain(fake_setup(log))
    assert chain["gain"] == pytest.approx(9.75)
    assert chain["stage_mv"] == pytest.approx(312.0)
    assert chain["reference_top_mv"] == pytest.approx(341.2)
    assert chain["reference_scale"] == pytest.approx(0.3176 / (0.014 * 1.25 ** 14))
    assert chain["gate"] == pytest.approx(0.2)
    assert chain["holdn"] == pytest.approx(0.118)


TOP = "reference_top 0.34 0.33 0.01\nfollower_gate 0.2 0.118\n"


@pytest.mark.parametrize("log", ["", "last_stage 0.3\n" + TOP, "chain_gain = 9\n" + TOP,
                                 "last_stage 0.3\nchain_gain = 9\n", "last_stage\nchain_gain = 9\n" + TOP,
                                 "last_stage 0.3\nchain_gain 9\n" + TOP,
                                 "last_stage 0.3\nchain_gain = 9\nreference_top 0.34\nfollower_gate 0.2 0.118\n",
                                 "last_stage 0.3\nchain_gain = 9\nreference_top 0.34 0.33 0.01\n",
                                 "last_stage 0.3\nchain_gain = 9\nreference_top 0.34 0.33 0.01\nfollower_gate 0.2\n"])
def test_chain_without_its_figures_fails(log):
    with pytest.raises(RuntimeError):
        pkbench.chain(fake_setup(log))


# the reference taps

def captured(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(pklaw.ngspice, "run", lambda folder, name, text, env=None: decks.append(text) or ("", 1.0))
    return decks, pkbench.Setup(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)


def test_the_ladder_part_replaces_the_whole_ladder(monkeypatch, tmp_path):
    decks, setup = captured(monkeypatch, tmp_path)
    taps = pklaw.reference_taps(ladder_table.REFERENCE_AMPLITUDES[5])
    setup.ngspice("ref", f"* deck\n{taps}\nxd inp inn pkdet\n.end")
    assert "xlf rf0 rf1 rf2 rf3 vref rfp rfn rfm vdd 0 ladder_reference\n" in decks[0]
    assert "vrf0 rf0 0 {vdd}\nvrf1 rf1 0 0\nvrf2 rf2 0 {vdd}" in decks[0]
    assert " ladder\n" not in decks[0]
    setup.ngspice("pilot", "* deck\nxd inp inn pkdet\n.end")
    assert decks[1] == "* deck\n.option noopiter\nxd inp inn pkdet\n.end"
    assert setup.cpu == 2.0


def test_every_deck_keeps_its_title_line_and_starts_with_source_stepping(monkeypatch, tmp_path):
    decks, setup = captured(monkeypatch, tmp_path)
    setup.ngspice("chain", "* chain gain\n.include h.spice\n.ac lin 1 2e9 2e9\n.end")
    title, option, *rest = decks[0].splitlines()
    assert title == "* chain gain" and option == ".option noopiter" and rest[0] == ".include h.spice"


def test_a_deck_with_a_ladder_the_bench_does_not_know_fails(monkeypatch, tmp_path):
    decks, setup = captured(monkeypatch, tmp_path)
    with pytest.raises(RuntimeError):
        setup.ngspice("ref", "* deck\nxlad rd0 rd1 rf0 rf1 rf2 rf3 vref rdp rdn rfp rfn rfm mid vdd 0 ladder\n.end")
    assert not decks


SOUND = """Warning: singular matrix:  check nodes n.xd.nfbt1p#t and xd.fa

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xd.nfct1p#di
Warning: Dynamic gmin stepping failed
Note: Source stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------
No. of Data Rows : 747
"""


def test_a_singular_matrix_while_the_operating_point_is_found_is_benign():
    assert pkbench.benign(SOUND)


@pytest.mark.parametrize("log", [
    SOUND.replace("Initial Transient Solution\n", ""),
    SOUND.replace("No. of Data Rows : 747\n", ""),
    SOUND + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    SOUND.replace("No. of Data Rows", "Warning: singular matrix:  check node holdp\nNo. of Data Rows"),
    SOUND + "Error: no such vector v(holdp)\n",
    "No. of Data Rows : 747\n"])
def test_any_other_singular_matrix_or_failure_is_not(log):
    assert not pkbench.benign(log)


def test_a_benign_singular_run_is_accepted_and_counted(monkeypatch, tmp_path):
    def run(folder, name, text, env=None):
        (tmp_path / f"{name}.log").write_text(SOUND)
        raise RuntimeError("ngspice failed in deck: singular matrix")

    monkeypatch.setattr(pklaw.ngspice, "run", run)
    setup = pkbench.Setup(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)
    assert setup.ngspice("idle", "* deck\n.end") == SOUND
    assert setup.accepted == 1


def test_a_singular_run_that_did_not_finish_fails(monkeypatch, tmp_path):
    def run(folder, name, text, env=None):
        (tmp_path / f"{name}.log").write_text(SOUND.replace("No. of Data Rows : 747\n", ""))
        raise RuntimeError("ngspice failed in deck: singular matrix")

    monkeypatch.setattr(pklaw.ngspice, "run", run)
    setup = pkbench.Setup(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)
    with pytest.raises(RuntimeError):
        setup.ngspice("idle", "* deck\n.end")


# shaped pilots

def test_drive_peak_makes_the_held_peak_the_one_asked():
    pulse = np.zeros(400)
    pulse[100:160] = np.hanning(60)
    pulse[160:222] -= 0.3 * np.hanning(62)
    pilot_d = pklaw.periodic("pilot_d", pulse)
    for pol, held in ((0, np.max(pilot_d)), (1, -np.min(pilot_d))):
        drive = pkbench.drive_peak("pilot_d", pulse, 40.0, pol)
        assert drive * held / np.max(np.abs(pilot_d)) == pytest.approx(40.0)
    assert pkbench.drive_peak("pilot_d", pulse, 40.0, 0) != pytest.approx(pkbench.drive_peak("pilot_d", pulse, 40.0, 1))
    assert pkbench.drive_peak("pilot_p", np.hanning(60), 40.0, 1) == pytest.approx(40.0, rel=1e-3)


# first holds and waves

IDLE_LOG = "idle_hold 0.137062 0.117832\n"


@pytest.mark.parametrize("log", ["", "idle_hold 0.137\n", "idle_hold 0.137062 0.1179\n", "idle_hold nan 0.117832\n",
                                 "idle_hold = 0.137062 0.117832\n"])
def test_idle_hold_without_its_figure_or_with_the_gate_moved_fails(log):
    with pytest.raises(RuntimeError):
        pkbench.idle_hold(fake_setup(log), 0, 1, 0.117832)


def test_idle_hold_is_read_from_an_operating_point_with_the_gate_held():
    decks = []
    setup = SimpleNamespace(ngspice=lambda name, text: decks.append((name, text)) or IDLE_LOG, includes=lambda: "")
    assert pkbench.idle_hold(setup, 1, 0, 0.117832) == pytest.approx(0.137062)
    name, text = decks[0]
    assert name == "idle_op_r1_p0"
    assert "vgate xd.gp 0 0.117832" in text and "\nop\n" in text and ".tran" not in text
    assert "vrng0 rng0 0 {vdd}" in text and "vpol pol 0 0" in text
    assert "xcmp holdp holdn vref vref clk1" in text and "xs1 inp inn" in text


def baseline_die(monkeypatch, codes, calls):
    reading = die({})
    reading.taps = TAPS
    monkeypatch.setattr(pkbench, "idle_hold", lambda setup, rng, pol, gate: 0.1225)

    def settle(name, pattern, peak_mv, rng, pol, expected_mv=0.0, **options):
        calls.append(expected_mv)
        return {"hold_mv": 4.5, "codes": codes}
    reading.settle = settle
    return reading


def test_baseline_starts_from_the_idle_hold_above_holdn(monkeypatch):
    calls = []
    reading = baseline_die(monkeypatch, (9, 9, 10, 9), calls)
    assert reading.baseline(0, 1)["hold_mv"] == 4.5
    assert calls == [pytest.approx(4.5)]
    reading.baseline(0, 1)
    assert len(calls) == 1


@pytest.mark.parametrize("codes", [(0, 0, 0, 0), (5, 0, 5, 5), (63, 63, 63, 63)])
def test_a_baseline_at_the_bottom_or_top_code_fails_the_die_at_once(monkeypatch, codes):
    reading = baseline_die(monkeypatch, codes, [])
    with pytest.raises(decode.BaselineFailure):
        reading.baseline(1, 0)


def test_line_through_the_two_nearest_own_readings():
    reading = die({})
    group = (0, 0, "pilot_p")
    reading.learn(("long", "pilot_p", 20, 0, 0), 26.9, 20.0, 0, group)
    assert reading.line(group, 21.875) is None
    reading.learn(("reference", 2, 0, 0, "pilot_p"), 21.3, 17.5, 0, group)
    assert reading.line(group, 21.875) == pytest.approx(26.9 + 1.875 * 5.6 / 2.5)
    assert reading.line(group, 15.0) == pytest.approx(21.3 - 2.5 * 5.6 / 2.5)
    # a far point does not bend the line near the two close ones
    reading.learn(("reference", 10, 0, 0, "pilot_p"), 60.0, 104.3, 0, group)
    assert reading.line(group, 21.875) == pytest.approx(26.9 + 1.875 * 5.6 / 2.5)
    assert reading.line((0, 1, "pilot_p"), 21.875) is None


def test_line_takes_the_same_points_in_either_order():
    first, second = die({}), die({})
    group = (1, 0, "pilot_d")
    points = [(("long", "pilot_d", 125, 1, 0), 80.0, 125.0), (("reference", 10, 1, 0, "pilot_d"), 70.0, 104.3)]
    for key, value, amplitude in points:
        first.learn(key, value, amplitude, 1, group)
    for key, value, amplitude in points[::-1]:
        second.learn(key, value, amplitude, 1, group)
    assert first.line(group, 130.4) == pytest.approx(second.line(group, 130.4))
    assert first.line(group, 130.4) == pytest.approx(80.0 + 5.4 * 10.0 / 20.7)


@pytest.mark.parametrize("points", [[(20.0, 26.9), (20.0, 24.9)], [(17.5, 30.0), (20.0, 26.9)]])
def test_line_without_two_amplitudes_or_with_a_falling_reading_gives_nothing(points):
    reading = die({})
    for index, (amplitude, value) in enumerate(points):
        reading.learn((f"key{index}",), value, amplitude, 0, (0, 0, "pilot_p"))
    assert reading.line((0, 0, "pilot_p"), 21.875) is None


def test_expected_takes_the_line_before_the_gain_then_the_seen_gain():
    reading = die({("gain", 0): 1.2, ("seen", 1): 0.7})
    assert reading.expected(("x",), 100.0, 1) == pytest.approx(70.0)
    assert reading.expected(("x",), 20.0, 0) == pytest.approx(24.0)
    group = (1, 0, "pilot_p")
    reading.learn(("a",), 70.0, 100.0, 1, group)
    assert reading.expected(("x",), 120.0, 1, group) == pytest.approx(84.0)
    reading.learn(("b",), 90.0, 125.0, 1, group)
    assert reading.expected(("x",), 130.4, 1, group) == pytest.approx(70.0 + 30.4 * 20.0 / 25.0)


def test_an_earlier_wave_gain_comes_before_the_first_seed_but_after_the_die_own():
    reading = die({("gain", 0): 0.17, ("seen", 0): 0.78})
    assert reading.expected(("x",), 125.0, 0) == pytest.approx(0.78 * 125)
    reading.learn(("y",), 40.0, 50.0, 0)
    assert reading.expected(("x",), 125.0, 0) == pytest.approx(0.8 * 125)
    assert die({("gain", 0): 0.17}).expected(("x",), 125.0, 0) == pytest.approx(0.17 * 125)


def test_seen_gains_never_move_the_start_range():
    assert die({("gain", 0): 1.3}).start_range(125) == 1
    assert die({("gain", 0): 1.3, ("seen", 1): 0.75, ("seen", 0): 0.1}).start_range(125) == 1
    assert die({("seen", 0): 0.1}).start_range(125) == 1


def finished(seed, gains, extra=None):
    reading = pkbench.Die(None, seed, {}, dict(extra or {}), {"gate": 0.12, "holdn": 0.118})
    for rng, gain in gains.items():
        reading.learn((f"pilot{seed}", rng), gain * 100, 100.0, rng)
    return reading


def test_shared_hints_pass_the_first_seed_whole_and_later_gains_as_seen():
    first = finished(1, {0: 1.3}, {("slope", "pilot"): 0.28})
    hints = pkbench.shared_hints({}, [first], True)
    assert hints[("gain", 0)] == pytest.approx(1.3) and hints[("slope", "pilot")] == 0.28
    later = [finished(2, {1: 0.7}, hints), finished(3, {1: 0.6, 0: 0.2}, hints)]
    for dies, gain in ((later, 0.6), (later[::-1], 0.7)):
        shared = pkbench.shared_hints(hints, dies, False)
        assert shared[("seen", 1)] == pytest.approx(gain)
        assert shared[("gain", 0)] == pytest.approx(1.3) and ("gain", 1) not in shared
    assert pkbench.shared_hints({}, [], True) == {}


@pytest.mark.parametrize("seeds, expected", [((1, 2, 3, 4, 5), [(1,), (2, 3), (4, 5)]), ((1,), [(1,)]),
                                             ((1, 2), [(1,), (2,)]), ((1, 2, 3, 4), [(1,), (2, 3), (4,)])])
def test_seeds_run_in_fixed_waves(seeds, expected):
    assert pkbench.seed_waves(seeds) == expected


def test_later_waves_see_the_earlier_seeds_gains(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setattr(pkbench, "pulse_shapes", lambda *args: {})
    given = {}

    def seed_run(setup, seed, pulses, hints, full):
        given[seed] = dict(hints)
        reading = finished(seed, {0: 1.0 + seed / 10} if seed == 1 else {1: seed / 10}, hints)
        reading.readings = {("long", "pilot_p", 20, 0): {"range": 0, "decoded_mv": 20.0, "reading_mv": 1.0,
                                                          "codes": (9,) * 4},
                            ("short", "pilot_p", 20, 0): {"range": 0, "decoded_mv": 20.2, "reading_mv": 1.0,
                                                           "codes": (9,) * 4}}
        reading.comparator = {"offset_mv": 0.0, "top_mv": 345.0}
        reading.chain = {"gain": 4.2, "stage_mv": 480.0, "reference_top_mv": 344.0, "reference_scale": 0.99}
        return reading

    monkeypatch.setattr(pkbench, "seed_run", seed_run)
    pkbench.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, (1, 2, 3, 4, 5), False, 1)
    assert given[1] == {}
    assert given[2] == given[3] and given[2][("gain", 0)] == pytest.approx(1.1)
    assert given[4] == given[5] and given[4][("seen", 1)] == pytest.approx(0.3)
    assert given[4][("gain", 0)] == pytest.approx(1.1)


def test_a_range_that_the_first_shape_leaves_is_not_read_with_the_second(monkeypatch):
    reading = die({})
    reading.taps = TAPS
    reading.baselines = {(rng, 0): {"hold_mv": 0.0, "codes": (9,) * 4} for rng in (0, 1)}
    read = []

    def pilot(shape, pattern, peak, rng, pol):
        read.append((shape, rng))
        return {"codes": (30,) * 4}

    def decode_reading(codes, rng, pol, pattern, peak):
        if rng == 0:
            raise decode.ReadAgain("above the table", 1)
        return 20.0
    monkeypatch.setattr(reading, "pilot", pilot)
    monkeypatch.setattr(reading, "decode", decode_reading)
    monkeypatch.setattr(reading, "start_range", lambda peak: 0)
    reading.read(20, "pilot_p", 0)
    assert read == [("long", 0), ("long", 1), ("short", 1)]
    assert reading.readings[("short", "pilot_p", 20, 0)]["range"] == 1


def test_newton_leaves_out_the_shift_of_a_run_far_below_the_hold():
    starts = []

    def measure(hold):
        starts.append(hold)
        below = 0.15 - hold
        # a run far below charges 12 mV in its pre-roll, one near the hold loses 0.3 mV
        sampled = hold + (12e-3 if below > 5e-3 else -0.3e-3)
        return sampled, 0.3 * (0.15 - sampled) if sampled < 0.15 else -0.3 * (sampled - 0.15)

    pkbench.newton(measure, 0.12, slope=0.3, runs=2)
    sampled = 0.132
    assert starts[1] == pytest.approx(sampled + pkbench.FAR + (18e-3 - pkbench.FAR) / 2 + pkbench.MARGIN)


def test_next_hold_from_above_uses_the_given_slope_when_the_other_end_is_far():
    samples = [(0.19715, 14.377e-3), (0.22840, -1.108e-3)]
    zero = 0.22840 - 1.108e-3 / 0.3
    assert pkbench.next_hold(samples, 0.3) == pytest.approx(zero - pkbench.MARGIN)
    assert pkbench.next_hold(samples[::-1], 0.3) == pytest.approx(zero - pkbench.MARGIN)


def test_two_runs_above_a_wide_bracket_step_down_rather_than_halve_it():
    samples = [(0.19715, 14.377e-3), (0.22840, -1.108e-3), (0.22587, -0.414e-3)]
    slope = (1.108e-3 - 0.414e-3) / (0.22840 - 0.22587)
    assert pkbench.next_hold(samples, 0.3) == pytest.approx(0.22587 - 0.414e-3 / slope - pkbench.MARGIN)
    narrow = [(0.2230, 2e-3), (0.2280, -1.108e-3), (0.2260, -0.414e-3)]
    assert pkbench.next_hold(narrow, 0.3) == pytest.approx((0.2230 + 0.2260) / 2)


def test_a_run_under_the_close_drift_ends_its_solve_alone():
    calls = []

    def measure(hold):
        calls.append(hold)
        return hold, 0.3 * (0.15 - hold)

    samples = pkbench.newton(measure, 0.15 - 0.1e-3, slope=0.3)
    assert len(calls) == 1
    assert pkbench.settled_hold(samples, 0.3) == pytest.approx(0.15)
    samples = pkbench.newton(measure, 0.15 - 0.2e-3, slope=0.3)
    assert len(calls) == 3 and pklaw.zero_bracketed(samples)


@pytest.mark.parametrize("samples, slope, expected", [
    ([(0.1500, 0.03e-3)], 0.3, 0.1501), ([(0.1500, -0.03e-3)], 0.3, 0.1499), ([(0.1500, 0.03e-3)], 0.6, 0.15005),
    ([(0.14, 1e-3), (0.1500, -0.03e-3)], 0.3, 0.14 + 0.01 * 1e-3 / 1.03e-3)])
def test_settled_hold_moves_a_lone_close_run_to_zero_drift(samples, slope, expected):
    assert pkbench.settled_hold(samples, slope) == pytest.approx(expected)
    assert pkbench.settled_hold(samples[::-1], slope) == pytest.approx(expected)


@pytest.mark.parametrize("samples", [[(0.15, 0.1e-3)], [(0.14, 1e-3), (0.15, 0.5e-3)], [(0.15, math.nan)]])
def test_settled_hold_of_a_far_or_garbled_run_fails(samples):
    with pytest.raises(ValueError):
        pkbench.settled_hold(samples, 0.3)


def test_the_first_solve_of_range_0_expects_a_low_gain_that_leaves_the_start_range_alone():
    assert die({}).expected(("long",), 20.0, 0) == pytest.approx(pkbench.FIRST_GAIN * 20.0)
    assert die({}).expected(("long",), 20.0, 0) < die({("gain", 0): 0.17}).expected(("long",), 20.0, 0) * 2
    assert die({}).start_range(125) == 1 and die({}).start_range(20) == 0


def test_a_long_step_up_inside_a_wide_bracket_is_halved_past_far():
    samples = [(0.16111, 43.988e-3), (0.27010, -2.032e-3), (0.21568, 8.602e-3)]
    step = pkbench.FAR + (8.602e-3 / 0.2 - pkbench.FAR) / 2
    assert pkbench.next_hold(samples, 0.2, curve=0.0) == pytest.approx(0.21568 + step + pkbench.MARGIN)
    assert pkbench.next_hold(samples[::-1], 0.2, curve=0.0) == pytest.approx(0.21568 + step + pkbench.MARGIN)


def test_a_step_onto_an_upper_end_at_the_bleed_rate_halves_the_bracket():
    samples = [(0.16111, 43.988e-3), (0.27010, -2.032e-3)]
    assert pkbench.next_hold(samples, 0.2044, curve=0.0) == pytest.approx((0.16111 + 0.27010) / 2)
    short = [(0.16111, 43.33e-3), (0.268904, -1.934e-3)]
    assert pkbench.next_hold(short, 0.2044, curve=0.0) == pytest.approx((0.16111 + 0.268904) / 2)
    law = (math.sqrt(1 + 4 * pkbench.CURVE * 43.988e-3 / 0.2044) - 1) / (2 * pkbench.CURVE)
    assert pkbench.next_hold(samples, 0.2044) == pytest.approx(0.16111 + law + pkbench.MARGIN)
    informative = [(0.16111, 43.988e-3), (0.27010, -1.0e-3)]
    assert pkbench.next_hold(informative, 0.2044) == pytest.approx(0.27010 - 1e-3 / 0.2044 - pkbench.MARGIN)


# stalled time steps

def test_a_stalled_run_is_run_again_at_the_smaller_step(monkeypatch, tmp_path):
    decks = []

    def run(folder, name, text, env=None):
        decks.append(text)
        if len(decks) == 1:
            raise RuntimeError("ngspice failed in deck: Timestep too small")
        return SOUND, 1.0

    monkeypatch.setattr(pklaw.ngspice, "run", run)
    setup = pkbench.Setup(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)
    assert setup.ngspice("idle", "* deck\n.tran 5e-12 2.463e-09\n.end") == SOUND
    assert setup.retried == 1 and setup.accepted == 0
    assert ".tran 4e-12 2.463e-09" in decks[1] and ".tran 5e-12" not in decks[1]


def test_a_run_that_stalls_again_fails(monkeypatch, tmp_path):
    def run(folder, name, text, env=None):
        raise RuntimeError("ngspice failed in deck: Timestep too small")

    monkeypatch.setattr(pklaw.ngspice, "run", run)
    setup = pkbench.Setup(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, "tt", 0.7)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        setup.ngspice("idle", "* deck\n.tran 5e-12 2.463e-09\n.end")
    assert setup.retried == 1


@pytest.mark.parametrize("text", ["* deck\n.tran 4e-12 2e-09\n.end", "* deck\n.tran 2e-12 2e-09\n.end",
                                  "* deck\n.op\n.end"])
def test_no_smaller_step_where_the_step_is_already_small_or_missing(text):
    assert pkbench.smaller_step(text) is None


def test_smaller_step_keeps_the_stop_time_and_the_rest():
    text = "* deck\n.ic v(holdp)=0.1\n.tran 2e-11 2.463e-09\n.control\nrun\n.endc\n.end"
    assert pkbench.smaller_step(text) == text.replace(".tran 2e-11", ".tran 4e-12")


def test_a_step_from_far_below_is_kept_within_the_drift_law():
    law = (math.sqrt(1 + 4 * pkbench.CURVE * 49.359e-3 / 0.17) - 1) / (2 * pkbench.CURVE)
    assert law == pytest.approx(64.1e-3, abs=0.1e-3)
    assert pkbench.next_hold([(0.14167, 49.359e-3)], 0.17) == pytest.approx(0.14167 + law + pkbench.MARGIN)
    halved = pkbench.FAR + (2.63e-3 / 0.17 - pkbench.FAR) / 2
    assert pkbench.next_hold([(0.2054, 2.63e-3)], 0.17) == pytest.approx(0.2054 + halved + pkbench.MARGIN)


def test_a_first_large_pilot_far_below_settles_in_fewer_runs():
    def measure(hold):
        below = 0.2251 - hold
        return hold, 0.17 * below * (1 + pkbench.CURVE * below) if below >= 0 else -1.5e-3 * (
            1 - math.exp(0.17 * below / 1.5e-3))
    samples = pkbench.newton(measure, 0.14167, slope=0.17)
    assert pklaw.zero_drift(samples) == pytest.approx(0.2251, abs=0.3e-3)
    assert len(samples) == 2
    assert len(pkbench.newton(measure, 0.14167, slope=0.17, curve=0.0)) > 4


@pytest.mark.parametrize("times, values", [([0.0], [0.0]), ([0, 0.5], [0.0, 0.0])])
def test_a_ramp_that_ended_before_its_first_decision_gives_none_or_fails(times, values):
    time, q = decided(times, values)
    assert pkbench.decisions_of(time, q, 8, 0.7, early=True) is None
    with pytest.raises(ValueError):
        pkbench.decisions_of(time, q, 8, 0.7)


def test_a_lone_run_above_the_hold_steps_down_by_the_bleed_law_to_just_above_it():
    law = pkbench.BLEED / 0.2 * math.log(1 - 0.873e-3 / pkbench.BLEED)
    assert law == pytest.approx(-6.54e-3, abs=0.01e-3)
    assert pkbench.next_hold([(0.14753, -0.873e-3)], 0.2) == pytest.approx(0.14753 + law + pkbench.MARGIN)
    # a pair above the hold takes its secant, a run below its own step, and a bracket its own steps, as before
    above = [(0.110, -0.4e-3), (0.111, -0.9e-3)]
    assert pkbench.next_hold(above, 0.2) == pkbench.next_hold(above, 0.2, bleed=0.0)
    assert pkbench.next_hold([(0.1, 0.3e-3)], 0.3) == pkbench.next_hold([(0.1, 0.3e-3)], 0.3, bleed=0.0)
    near = [(0.1, -0.5e-3)]
    assert pkbench.next_hold(near, 0.2) == pkbench.next_hold(near, 0.2, bleed=0.0)
    bracket = [(0.10, 2e-3), (0.20, -0.5e-3)]
    assert pkbench.next_hold(bracket, 0.3) == pkbench.next_hold(bracket, 0.3, bleed=0.0)


@pytest.mark.parametrize("offset", [7e-3, 12e-3])
def test_newton_from_above_settles_in_fewer_runs_with_the_bleed_law(offset):
    measure = rectifier(0.15, slope=0.2)
    samples = pkbench.newton(measure, 0.15 + offset, slope=0.2)
    assert pklaw.zero_drift(samples) == pytest.approx(0.15, abs=0.05e-3)
    assert pklaw.bracket(samples) <= pkbench.SETTLE_WIDTH
    assert len(samples) < len(pkbench.newton(measure, 0.15 + offset, slope=0.2, bleed=0.0))


@pytest.mark.parametrize("offset", [1e-3, 3e-3])
def test_newton_from_just_above_takes_its_usual_steps(offset):
    measure = rectifier(0.15, slope=0.2)
    assert pkbench.newton(measure, 0.15 + offset, slope=0.2) == pkbench.newton(measure, 0.15 + offset, slope=0.2,
                                                                               bleed=0.0)
