import math

import numpy as np
import pytest

from laokeen import pisweep
from laokeen.measure import crossings
from laokeen.pisweep import PERIOD

STEP = PERIOD / 64


def square_clock(time, delay, high=0.7, duty=0.5, edge=4e-12):
    """A trapezoid clock rising through high/2 at delay + n*PERIOD."""
    phase = (time - delay) % PERIOD
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - duty * PERIOD + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    return high * (rising - falling + wrapped)


@pytest.fixture
def time():
    return np.arange(0, 10 * PERIOD, 0.1e-12)


def reference(time):
    return 0.2 * np.sin(2 * math.pi * time / PERIOD)


# sources

def test_bench_clock_sources():
    text = pisweep.bench_clock_sources(amplitude=0.1, common_mode=0.6)
    lines = text.splitlines()
    assert len(lines) == 8
    assert "sin(0.6 0.1 8e+09 0 0 0)" in lines[0] and lines[1].endswith(" ip 50")
    assert lines[2].endswith(" 180)") and lines[4].endswith(" -90)") and lines[6].endswith(" 90)")
    with pytest.raises(ValueError):
        pisweep.bench_clock_sources(amplitude=0)
    with pytest.raises(ValueError):
        pisweep.bench_clock_sources(nodes=("ip", "in"))


# crossings and delay

def test_crossings_of_a_sine(time):
    rises = crossings(time, reference(time), 0.0, "rise")
    falls = crossings(time, reference(time), 0.0, "fall")
    assert rises[0] == pytest.approx(PERIOD, abs=1e-15)
    assert falls[0] == pytest.approx(PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("delay", [3e-12, 30e-12, 61e-12, 120e-12])
def test_clock_delay_known(time, delay):
    measured = pisweep.clock_delay(time, reference(time), square_clock(time, delay), 0.35)
    assert measured == pytest.approx(delay, abs=0.05e-12)


def test_clock_delay_catches_swapped_edge(time):
    inverted = 0.7 - square_clock(time, 30e-12)
    assert pisweep.clock_delay(time, reference(time), inverted, 0.35) == pytest.approx(92.5e-12, abs=0.05e-12)


def test_clock_delay_across_the_wrap(time):
    jitter = np.where(np.arange(len(time)) < len(time) // 2, -3e-12, 3e-12)
    clock = square_clock(time, 124e-12 + jitter)
    measured = pisweep.clock_delay(time, reference(time), clock, 0.35, start=PERIOD)
    assert min(abs(measured - 124e-12), abs(measured - 124e-12 + PERIOD)) < 1e-12


def test_clock_delay_raises_without_edges(time):
    with pytest.raises(ValueError):
        pisweep.clock_delay(time, reference(time), np.full_like(time, 0.7), 0.35)
    with pytest.raises(ValueError):
        pisweep.clock_delay(time, reference(time) * 0 + 0.1, square_clock(time, 10e-12), 0.35)


def test_clock_delay_rejects_wrong_reference_period(time):
    slow = 0.2 * np.sin(math.pi * time / PERIOD)
    with pytest.raises(ValueError):
        pisweep.clock_delay(time, slow, square_clock(time, 10e-12), 0.35)


def test_crossings_rejects_garbled_input(time):
    with pytest.raises(ValueError):
        crossings(time, reference(time)[:-1], 0.0, "rise")
    bad = reference(time)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        crossings(time, bad, 0.0, "rise")


# edges and duty

def test_edge_times_unequal_rise_and_fall(time):
    phase = time % PERIOD
    rise, fall = 10e-12, 20e-12
    clock = np.clip(phase / rise, 0, 1) - np.clip((phase - PERIOD / 2) / fall, 0, 1)
    measured_rise, measured_fall = pisweep.edge_times(time, 0.7 * clock, 0.7)
    assert measured_rise == pytest.approx(0.6 * rise, abs=0.05e-12)
    assert measured_fall == pytest.approx(0.6 * fall, abs=0.05e-12)


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.55])
def test_duty_cycle(time, duty):
    clock = square_clock(time, 20e-12, duty=duty)
    assert pisweep.duty_cycle(time, clock, 0.35) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_raises_on_a_flat_clock(time):
    with pytest.raises(ValueError):
        pisweep.duty_cycle(time, np.zeros_like(time), 0.35)


# inl and reversals

def ideal_delays(start=100e-12):
    return (start + STEP * np.arange(64)) % PERIOD


def test_ideal_sweep_across_the_wrap():
    delays = ideal_delays()
    assert pisweep.inl_degrees(delays) == pytest.approx(0.0, abs=1e-9)
    assert pisweep.reversals(delays) == 0
    assert np.allclose(pisweep.steps_degrees(delays), 5.625)


@pytest.mark.parametrize("amplitude", [5.0, 10.0])
def test_inl_of_a_known_bow(amplitude):
    codes = np.arange(64)
    error = amplitude * np.sin(2 * math.pi * 4 * codes / 64)
    delays = (ideal_delays(110e-12) + error / 360 * PERIOD) % PERIOD
    assert pisweep.inl_degrees(delays) == pytest.approx(amplitude, abs=0.01)


@pytest.mark.parametrize("first, second", [(8.0, -3.0), (-3.0, 8.0)])
def test_inl_picks_the_worst_in_both_orders(first, second):
    delays = ideal_delays(60e-12)
    delays[5] += first / 360 * PERIOD
    delays[50] += second / 360 * PERIOD
    offset = (first + second) / 64
    assert pisweep.inl_degrees(delays) == pytest.approx(8.0 - offset, abs=0.01)


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10), (63, 20)])
def test_reversals_counted_in_both_orders(first, second):
    delays = ideal_delays(90e-12)
    delays[first] += 1.5 * STEP
    delays[second] -= 1.3 * STEP
    steps = pisweep.steps_degrees(delays)
    assert pisweep.reversals(delays) == 2
    assert steps[first] < 0 and steps[(second - 1) % 64] < 0


def test_swapped_pair_is_one_reversal():
    delays = ideal_delays()
    delays[[20, 21]] = delays[[21, 20]]
    assert pisweep.reversals(delays) == 1


def test_descending_sweep_is_all_reversals():
    assert pisweep.reversals(ideal_delays()[::-1]) == 64


@pytest.mark.parametrize("delays", [np.zeros(63), np.full(64, np.nan), np.zeros((64, 2))])
def test_inl_rejects_garbled_delays(delays):
    with pytest.raises(ValueError):
        pisweep.inl_degrees(delays)
    with pytest.raises(ValueError):
        pisweep.reversals(delays)


# deck and files

@pytest.fixture
def files(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(".include /nowhere/nokit.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1\n"
                      ".param cscale=1\n.param cwire=1.5e-16\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi a b\n.ends\n.subckt clkbuf a b\n.ends\n.subckt slicer a b\n.ends\n")
    top = tmp_path / "rx_clk.spice"
    top.write_text(".subckt rx_clk a b\n.ends rx_clk\n")
    return header, netlist, top


def test_deck_steps_through_codes(files):
    text = pisweep.deck(*files, [15, 16], "out.txt")
    windows = pisweep.schedule([15, 16])
    assert "xclk ip in qp qn q0 " in text and " rx_clk" in text
    assert text.count("slicer") == 4
    change = f"{windows[0][1]:.4g} {{0*vdd}} {windows[0][1] + pisweep.CONTROL_EDGE:.4g} {{1*vdd}}"
    assert f"vctl_q15 q15 0 pwl(0 {{0*vdd}} {change})" in text
    assert f"vctl_si si 0 pwl(0 {{0*vdd}} {change})" in text
    assert "vctl_q0 q0 0 {1*vdd}" in text


def test_deck_rejects_missing_cells(files, tmp_path):
    header, netlist, top = files
    netlist.write_text(".subckt clkbuf a b\n.ends\n")
    with pytest.raises(ValueError):
        pisweep.deck(header, netlist, top, [0], "out.txt")
    netlist.write_text(".subckt pi a b\n.ends\n.subckt clkbuf a b\n.ends\n")
    with pytest.raises(ValueError):
        pisweep.deck(header, netlist, top, [0], "out.txt", slicers=2)
    with pytest.raises(FileNotFoundError):
        pisweep.deck(tmp_path / "missing.spice", netlist, top, [0], "out.txt", slicers=0)
    with pytest.raises(ValueError):
        pisweep.deck(header, netlist, top, [64], "out.txt", slicers=0)


def test_corner_vdd(files):
    assert pisweep.corner_vdd(files[0].read_text()) == 0.7
    with pytest.raises(ValueError):
        pisweep.corner_vdd(".temp 25\n")
    with pytest.raises(ValueError):
        pisweep.corner_vdd(".param vdd=7\n")


def test_measure_reads_columns_in_order():
    codes = [3]
    stop = pisweep.schedule(codes)[0][1]
    time = np.arange(0, stop + 10e-12, 0.2e-12)
    ck = square_clock(time, 40e-12)
    ckb = 0.7 - ck
    data = np.column_stack([time, reference(time), ck, ckb, np.full_like(time, -1e-3),
                            np.full_like(time, -2e-4), 0.3 * reference(time)])
    result = pisweep.measure(data, codes, 0.7)[0]
    assert result["delay"] == pytest.approx(40e-12, abs=0.05e-12)
    assert result["delay_cml"] == pytest.approx(0.0, abs=0.05e-12) or result["delay_cml"] == pytest.approx(PERIOD, abs=0.05e-12)
    assert result["power_pi"] == pytest.approx(0.7e-3)
    assert result["power_ckb"] == pytest.approx(0.14e-3)
    assert result["swing"] == pytest.approx(0.12, rel=1e-3)
    assert result["duty"] == pytest.approx(0.5, abs=1e-3)


def test_read_data_rejects_garbled_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time a b\n1 2 3\n")
    with pytest.raises(ValueError):
        pisweep._read_data(path)
    with pytest.raises(FileNotFoundError):
        pisweep._read_data(tmp_path / "none.txt")


def test_schedule_first_window_after_whole_periods_of_start_up():
    windows = pisweep.schedule([0, 4, 8])
    assert windows[0] == pytest.approx((2e-9, 2e-9 + 2.5 * pisweep.PERIOD))
    assert (windows[0][0] / pisweep.PERIOD) == pytest.approx(round(windows[0][0] / pisweep.PERIOD))
    assert windows[1][0] - windows[0][1] == pytest.approx(pisweep.SETTLE)
    assert windows[2][1] - windows[2][0] == pytest.approx(pisweep.WINDOW)
