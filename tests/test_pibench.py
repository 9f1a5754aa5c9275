import math

import numpy as np
import pytest

from laokeen import pibench
from laokeen.pibench import PERIOD

STEP = PERIOD / 64
SLICER = ".subckt slicer inp inn thp thn clk q qb vdd vss\n.ends\n"


def square_clock(time, delay, high=0.7, edge=4e-12):
    """A trapezoid clock of 50% duty rising through high/2 at delay + n*PERIOD."""
    phase = (time - delay) % PERIOD
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2 + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    return high * (rising - falling + wrapped)


def reference(time):
    return 0.2 * np.sin(2 * math.pi * time / PERIOD)


def sweep_data(codes, spans, delay_of_code, resolution=0.1e-12):
    """Waveforms whose ck rises at the given delay of each code during its hold."""
    time = np.arange(0, spans[-1][1], resolution)
    index = np.clip(np.searchsorted([end for _, end in spans], time, side="right"), 0, len(spans) - 1)
    delay = np.array([delay_of_code(codes[k]) for k in range(len(codes))])[index]
    return {"time": time, "v(ip)-v(in)": reference(time), "v(ck)": square_clock(time, delay)}


# order and schedule

def test_sequence_steps_once_and_returns_to_zero():
    codes = pibench.sequence()
    assert codes[:64] == list(range(64)) and codes[-1] == 0
    assert all((second - first) % 64 == 1 for first, second in zip(codes, codes[1:]))


def test_schedule_spans():
    spans = pibench.schedule(3, first_settle=1e-9, hold=2 * PERIOD)
    assert spans[0] == (0.0, 1e-9)
    assert spans[1] == pytest.approx((1e-9, 1e-9 + 2 * PERIOD))
    assert spans[2][0] == spans[1][1] and spans[2][1] - spans[2][0] == pytest.approx(2 * PERIOD)


@pytest.mark.parametrize("count, first, hold", [(0, 1e-9, 2 * PERIOD), (3, 1e-9, PERIOD), (3, PERIOD, 3 * PERIOD)])
def test_schedule_rejects(count, first, hold):
    with pytest.raises(ValueError):
        pibench.schedule(count, first, hold)


def test_control_sources_change_at_each_hold():
    spans = pibench.schedule(2, 1e-9, 2 * PERIOD)
    text = pibench.control_sources([15, 16], spans)
    change = f"1e-09 {{0*vdd}} {1e-9 + pibench.CONTROL_EDGE:.6g} {{1*vdd}}"
    assert f"vctl_si si 0 pwl(0 {{0*vdd}} {change})" in text
    assert f"vctl_q15 q15 0 pwl(0 {{0*vdd}} {change})" in text
    assert "vctl_q0 q0 0 {1*vdd}" in text and "vctl_sq sq 0 {0*vdd}" in text
    with pytest.raises(ValueError):
        pibench.control_sources([15, 16], spans[:1])


# clock load

def test_clock_load_is_the_lane_cells():
    text = pibench.clock_load(SLICER)
    slicers = [line for line in text.splitlines() if line.endswith(" slicer")]
    assert len(slicers) == 4
    assert sum(line.split()[5] == "ck" for line in slicers) == 2
    assert sum(line.split()[5] == "ckb" for line in slicers) == 2
    assert text.count(" latch") == 2 and "xdivide4 ckb ck " in text


def test_clock_load_refuses_a_new_slicer_port():
    with pytest.raises(ValueError, match="vbn"):
        pibench.clock_load(".subckt slicer inp inn thp thn clk q qb vbn vdd vss\n.ends\n")


def test_deck_needs_every_cell(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    top = tmp_path / "rx_clk.spice"
    top.write_text(".subckt rx_clk a b\n.ends\n")
    cells = "".join(f".subckt {cell} a b\n.ends\n" for cell in ("pi", "clkbuf", "bias", "latch", "div2"))
    netlist.write_text(cells + SLICER)
    text = pibench.deck(header, netlist, top, [0, 1], "out.txt")
    assert text.count(" slicer") == 4 and f".tran {pibench.STEP:.3g} " in text
    netlist.write_text(cells)
    with pytest.raises(ValueError, match="slicer"):
        pibench.deck(header, netlist, top, [0, 1], "out.txt")


# one edge per code

@pytest.fixture
def time():
    return np.arange(0, 10 * PERIOD, 0.1e-12)


@pytest.mark.parametrize("delay", [3e-12, 61e-12, 124.5e-12])
def test_edge_delay_known(time, delay):
    found = pibench.edge_delay(time, reference(time), square_clock(time, delay), 0.35, 6 * PERIOD)
    assert found == pytest.approx(delay, abs=0.02e-12)


def test_edge_delay_takes_the_last_edge(time):
    early = time < 5 * PERIOD
    clock = np.where(early, square_clock(time, 30e-12), square_clock(time, 124.9e-12))
    found = pibench.edge_delay(time, reference(time), clock, 0.35, 7 * PERIOD)
    assert found == pytest.approx(124.9e-12, abs=0.02e-12)


def test_edge_delay_catches_a_swapped_edge(time):
    inverted = 0.7 - square_clock(time, 20e-12)
    found = pibench.edge_delay(time, reference(time), inverted, 0.35, 6 * PERIOD)
    assert found == pytest.approx(82.5e-12, abs=0.02e-12)


def test_edge_delay_needs_a_recent_edge(time):
    stopped = np.where(time < 3 * PERIOD, square_clock(time, 20e-12), 0.0)
    with pytest.raises(ValueError):
        pibench.edge_delay(time, reference(time), stopped, 0.35, 6 * PERIOD)
    with pytest.raises(ValueError):
        pibench.edge_delay(time, reference(time), np.zeros_like(time), 0.35, 6 * PERIOD)


def test_edge_delay_needs_a_reference_period(time):
    with pytest.raises(ValueError):
        pibench.edge_delay(time, 0.2 * np.sin(math.pi * time / PERIOD), square_clock(time, 20e-12), 0.35, 6 * PERIOD)


def test_delays_read_each_hold():
    codes = [0, 1, 2, 3, 0]
    spans = pibench.schedule(len(codes), 4 * PERIOD, 2 * PERIOD)
    later = {0: 40e-12, 1: 42e-12, 2: 43.5e-12, 3: 47e-12}
    data = sweep_data(codes, spans, lambda code: later[code])
    found = pibench.delays(data, codes, spans, 0.7)
    assert found == pytest.approx(later, abs=0.02e-12)


def test_delays_keep_the_later_reading_of_a_code():
    codes = [0, 1, 0]
    spans = pibench.schedule(len(codes), 4 * PERIOD, 2 * PERIOD)
    readings = iter([30e-12, 33e-12, 31e-12])
    values = [next(readings) for _ in codes]
    data = sweep_data(list(range(3)), spans, lambda index: values[index])
    found = pibench.delays(data, codes, spans, 0.7)
    assert found[0] == pytest.approx(31e-12, abs=0.02e-12)


# figures

def ideal(start=100e-12):
    return {code: (start + STEP * code) % PERIOD for code in range(64)}


def test_figures_of_an_ideal_sweep():
    figures = pibench.figures_from_delays(ideal())
    assert figures["reversals"] == 0 and figures["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["step_max_deg"] == pytest.approx(5.625) and figures["step_min_deg"] == pytest.approx(5.625)
    assert figures["delay_code0_ps"] == pytest.approx(100)


def test_figures_of_a_sweep_at_twice_the_slope():
    double = {code: (100e-12 + 2 * STEP * code) % PERIOD for code in range(64)}
    figures = pibench.figures_from_delays(double)
    assert figures["inl_deg"] > 90 and figures["step_min_deg"] == pytest.approx(11.25)


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10)])
def test_figures_largest_and_smallest_step_in_both_orders(first, second):
    delays = ideal()
    delays[first] -= 2 / 360 * PERIOD
    delays[second] += 1 / 360 * PERIOD
    figures = pibench.figures_from_delays(delays)
    assert figures["step_max_deg"] == pytest.approx(7.625) and figures["step_min_deg"] == pytest.approx(3.625)
    assert figures["reversals"] == 0


def test_figures_count_a_reversal():
    delays = ideal()
    delays[20], delays[21] = delays[21], delays[20]
    figures = pibench.figures_from_delays(delays)
    assert figures["reversals"] == 1 and figures["step_min_deg"] == pytest.approx(-5.625)


def test_figures_need_every_code():
    delays = ideal()
    del delays[63]
    with pytest.raises(ValueError):
        pibench.figures_from_delays(delays)
