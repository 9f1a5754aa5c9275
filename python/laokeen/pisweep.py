"""Interpolator phase sweep on rx_clk: bench decks, ngspice runs and the phase figures."""

import math
import os
import re
from pathlib import Path

import numpy as np

from laokeen import ngspice, waves
from laokeen.measure import crossings
from laokeen.picode import CODES, STEP_DEGREES, controls

PERIOD = 125e-12
COLUMNS = ["time", "v(ip)-v(in)", "v(ck)", "v(ckb)", "i(vpi)", "i(vckb)", "v(xclk.cmlp)-v(xclk.cmln)"]
FREQUENCY = 1 / PERIOD

# code schedule inside one transient
# code 0 reads within 0.01 ps of its 3 ns value from 2 ns on, at ss with the bias cell
FIRST_SETTLE = 2e-9
SETTLE = 0.25e-9
# two whole periods can hold a single rising edge when one lands on the window's end
WINDOW = 2.5 * PERIOD
CONTROL_EDGE = 20e-12

# bias reference, 20 uA per fin at tt
BIAS_FINS = 4
BIAS_OHMS = 2470


def bench_clock_sources(amplitude=0.1, common_mode=0.6, frequency=FREQUENCY, impedance=50.0,
                        nodes=("ip", "in", "qp", "qn"), prefix="bclk"):
    """SPICE lines for the quadrature bench clocks, each side behind its own source resistor.

    amplitude is the peak of one side (V), so the differential peak is twice that.
    Q lags I by a quarter period.  The I clock crosses zero rising at t = 0, 1/f, 2/f, ...
    """
    if amplitude <= 0 or frequency <= 0 or impedance <= 0:
        raise ValueError("amplitude, frequency and impedance must be positive")
    if len(nodes) != 4:
        raise ValueError("nodes must name ip, in, qp and qn")
    phases = (0.0, 180.0, -90.0, 90.0)
    lines = []
    for node, phase in zip(nodes, phases):
        source = f"{prefix}_{node}"
        lines.append(f"v{source} {source} 0 sin({common_mode:g} {amplitude:g} {frequency:g} 0 0 {phase:g})")
        lines.append(f"r{source} {source} {node} {impedance:g}")
    return "\n".join(lines) + "\n"


def corner_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("corner header has no '.param vdd=' line")
    vdd = float(match.group(1))
    if not 0.3 < vdd < 1.5:
        raise ValueError(f"corner header gives vdd = {vdd}, not a 0.7 V kit supply")
    return vdd


def _check_netlist(text, slicers, bias=False):
    for cell in ("pi", "clkbuf") + (("slicer",) if slicers else ()) + (("bias",) if bias else ()):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"netlist holds no .subckt {cell}")


def schedule(codes):
    """Start and end of each code's measuring window within one transient."""
    windows = []
    start = 0.0
    for index in range(len(codes)):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        windows.append((start + settle, start + settle + WINDOW))
        start += settle + WINDOW
    return windows


def _control_sources(codes, vdd_expr="{vdd}"):
    """PWL sources for q0..q15, si and sq, stepping through codes with 20 ps edges."""
    windows = schedule(codes)
    levels = [[] for _ in range(18)]
    for code in codes:
        bits, si, sq = controls(code)
        for index, bit in enumerate(bits + [si, sq]):
            levels[index].append(bit)

    names = [f"q{k}" for k in range(16)] + ["si", "sq"]
    lines = []
    for name, values in zip(names, levels):
        points = [(0.0, values[0])]
        for index in range(1, len(codes)):
            change = windows[index - 1][1]
            if values[index] != values[index - 1]:
                points += [(change, values[index - 1]), (change + CONTROL_EDGE, values[index])]
        if len(points) == 1:
            lines.append(f"vctl_{name} {name} 0 {{{values[0]}*vdd}}")
            continue
        body = " ".join(f"{time:.4g} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vctl_{name} {name} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def deck(header, netlist, rx_clk, codes, data_file, slicers=2, load_ff=5.0, clock=None, step=1e-12, bias_cell=False):
    """The ngspice deck for one transient through a list of codes."""
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    corner_vdd(header_text)
    _check_netlist(netlist_text, slicers, bias_cell)
    if not re.search(r"^\s*\.subckt\s+rx_clk\s", Path(rx_clk).read_text(), re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{rx_clk} holds no .subckt rx_clk")
    if not codes:
        raise ValueError("no codes to run")
    for code in codes:
        controls(code)
    stop = schedule(codes)[-1][1]

    lines = ["* rx_clk phase sweep", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {Path(rx_clk).resolve()}", ""]

    # supplies, one per energy group
    lines += ["vpi vdd_pi 0 {vdd}", "vckb vdd_ckb 0 {vdd}", "vaux vdd_aux 0 {vdd}", ""]

    # bias from the bias cell, or a plain reference for the interpolator alone
    if bias_cell:
        lines += ["xbias vbn_ctle vbn vbn_pk vref vdd_aux vdd_aux 0 bias", ""]
    else:
        lines += [f"rbias vdd_aux vbn {{{BIAS_OHMS}*rscale}}",
                  f"nbias vbn vbn 0 0 nmos_lvt l=21n nfin={BIAS_FINS}", ""]

    lines.append(bench_clock_sources(**(clock or {})))
    lines.append(_control_sources(codes))

    ports = " ".join(["ip in qp qn"] + [f"q{k}" for k in range(16)] + ["si sq vbn ck ckb vdd_pi vdd_ckb 0"])
    lines += [f"xclk {ports} rx_clk", ""]

    # clock load
    if slicers:
        lines += ["vsl_in slp 0 0.505", "vsl_ib sln 0 0.495", "vsl_th slth 0 0.5"]
        for index in range(slicers):
            lines.append(f"xsl_ck{index} slp sln slth slth ck ckq{index} ckqb{index} vdd_aux 0 slicer")
            lines.append(f"xsl_cb{index} slp sln slth slth ckb cbq{index} cbqb{index} vdd_aux 0 slicer")
    if load_ff:
        lines += [f"cload_ck ck 0 {{{load_ff:g}f*cscale}}", f"cload_ckb ckb 0 {{{load_ff:g}f*cscale}}"]
    lines.append("")

    lines += [f".tran {step:.3g} {stop:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "run",
              f"wrdata {data_file} {' '.join(COLUMNS[1:])}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _read_data(path):
    vectors = waves.read_wrdata(path, COLUMNS)
    if len(vectors["time"]) < 100:
        raise ValueError(f"{path}: too short a transient")
    return np.column_stack([vectors[name] for name in COLUMNS])


def clock_delay(time, reference, clock, level, period=PERIOD, start=None, stop=None):
    """Delay of the clock's rising crossings of level after the reference's rising zero crossings, modulo period.

    Each clock edge is paired with the latest reference edge before it, and the
    delays are averaged on the circle so that a spread across the wrap holds.
    """
    time = np.asarray(time, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    ref_edges = crossings(time, reference, 0.0, "rise")
    clock_edges = crossings(time, clock, level, "rise")
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    clock_edges = clock_edges[clock_edges > ref_edges[0]] if len(ref_edges) else clock_edges
    if len(ref_edges) < 2 or len(clock_edges) < 2:
        raise ValueError("too few reference or clock edges in the window")
    spacing = np.diff(ref_edges)
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise ValueError("reference edges are not one period apart")
    latest = ref_edges[np.searchsorted(ref_edges, clock_edges) - 1]
    angles = 2 * math.pi * (clock_edges - latest) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean % (2 * math.pi)) * period / (2 * math.pi)


def edge_times(time, clock, vdd, start=None, stop=None):
    """Mean 20-80% rise and fall times of a rail-to-rail clock in the window (s)."""
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    result = []
    for rising in (True, False):
        direction = "rise" if rising else "fall"
        low = crossings(time, clock, 0.2 * vdd, direction)
        high = crossings(time, clock, 0.8 * vdd, direction)
        first, second = (low, high) if rising else (high, low)
        first = first[(first >= start) & (first <= stop)]
        spans = []
        for edge in first:
            later = second[second > edge]
            if len(later):
                spans.append(later[0] - edge)
        if not spans:
            raise ValueError(f"no full {'rising' if rising else 'falling'} edge in the window")
        result.append(float(np.mean(spans)))
    return tuple(result)


def duty_cycle(time, clock, level, start=None, stop=None):
    """Mean fraction of each period that the clock spends above level."""
    time = np.asarray(time, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    fractions = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise ValueError("clock does not fall exactly once per period")
        fractions.append((fall[0] - first) / (second - first))
    if not fractions:
        raise ValueError("fewer than two rising edges in the window")
    return float(np.mean(fractions))


def _window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few points in the window")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measure(data, codes, vdd, period=PERIOD):
    """Per-code figures from one transient's data columns."""
    time, reference, ck, ckb, i_pi, i_ckb, cml = data.T
    results = []
    for code, (start, stop) in zip(codes, schedule(codes)):
        inside = (time >= start) & (time <= stop)
        rise, fall = edge_times(time, ck, vdd, start, stop)
        results.append(dict(
            code=code,
            delay=clock_delay(time, reference, ck, vdd / 2, period, start, stop),
            delay_cml=clock_delay(time, reference, cml, 0.0, period, start, stop),
            rise=rise, fall=fall,
            duty=duty_cycle(time, ck, vdd / 2, start, stop),
            duty_ckb=duty_cycle(time, ckb, vdd / 2, start, stop),
            swing=float(np.max(cml[inside]) - np.min(cml[inside])),
            power_pi=-vdd * _window_mean(time, i_pi, start, stop),
            power_ckb=-vdd * _window_mean(time, i_ckb, start, stop)))
    return results


def run_codes(header, netlist, rx_clk, codes, workdir, chunk=16, **options):
    """Runs the codes in transients of up to chunk codes, one ngspice process at a time."""
    workdir = Path(workdir)
    vdd = corner_vdd(Path(header).read_text())
    spiceinit = Path(header).resolve().parent
    if not (spiceinit / ".spiceinit").exists():
        raise FileNotFoundError(f"no .spiceinit beside {header}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))
    codes = list(codes)
    results = []
    for first in range(0, len(codes), chunk):
        group = codes[first:first + chunk]
        name = f"pisweep_{first:02d}"
        data_file = workdir / f"{name}.txt"
        data_file.unlink(missing_ok=True)
        ngspice.run(workdir, name, deck(header, netlist, rx_clk, group, data_file.name, **options), env=env)
        results += measure(_read_data(data_file), group, vdd)
    return results


def _wrapped(degrees):
    return (np.asarray(degrees, float) + 180.0) % 360.0 - 180.0


def phase_degrees(delays, period=PERIOD):
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) != CODES or not np.all(np.isfinite(delays)):
        raise ValueError(f"need {CODES} finite delays, one per code")
    return 360.0 * delays / period


def inl_degrees(delays, period=PERIOD):
    """Largest deviation (deg) from a straight line of slope 360/64 per code, offset fitted on the circle."""
    residual = np.radians(phase_degrees(delays, period) - STEP_DEGREES * np.arange(CODES))
    offset = math.degrees(math.atan2(np.mean(np.sin(residual)), np.mean(np.cos(residual))))
    return float(np.max(np.abs(_wrapped(np.degrees(residual) - offset))))


def steps_degrees(delays, period=PERIOD):
    """Phase step from each code to the next (deg), including 63 to 0."""
    phase = phase_degrees(delays, period)
    return _wrapped(np.roll(phase, -1) - phase)


def reversals(delays, period=PERIOD):
    """Count of steps that do not advance the phase."""
    return int(np.count_nonzero(steps_degrees(delays, period) <= 0.0))
