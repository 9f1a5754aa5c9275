"""Interpolator bench: all 64 codes on the transistor clock path with the lane's clock load."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from laokeen import corners, lane, ngspice, pisweep, waves
from laokeen.measure import crossings
from laokeen.picode import CODES, controls
from laokeen.rlbench import subckt_ports

PERIOD = pisweep.PERIOD
STEP = 4e-12
FIRST_SETTLE = 2e-9
CONTROL_EDGE = 20e-12
COLUMNS = ["time", "v(ip)-v(in)", "v(ck)", "i(vpi)"]

# the clock buffer's delay settles with a time constant of about 0.4 ns at ss
# after each step, so a code is held four periods before its edge is read
HOLD = 4 * PERIOD

# slicer input as the ctle output drives it
SLICER_SOURCE_OHMS = 190
SLICER_INPUT = (0.505, 0.495)
SLICER_THRESHOLD = 0.5


def sequence():
    """Codes in the order applied: 0 to 63 one step at a time, then back to 0.

    Code 0 is read again at the end, so that every code, the 63 to 0 step
    included, is read one step after its neighbour as the loop would move it.
    """
    return list(range(CODES)) + [0]


def schedule(count, first_settle=FIRST_SETTLE, hold=HOLD):
    """Start and end of each code's hold, the first one long enough for start-up."""
    if count < 1 or first_settle < hold or hold < 2 * PERIOD:
        raise ValueError("need at least one code, a hold of two periods and a first settle no shorter than the hold")
    spans = [(0.0, first_settle)]
    for _ in range(count - 1):
        spans.append((spans[-1][1], spans[-1][1] + hold))
    return spans


def control_sources(codes, spans):
    """PWL sources for q0..q15, si and sq, changing at the start of each hold with 20 ps edges."""
    if len(codes) != len(spans):
        raise ValueError("one span per code")
    names = [f"q{k}" for k in range(16)] + ["si", "sq"]
    levels = []
    for code in codes:
        bits, si, sq = controls(code)
        levels.append(bits + [si, sq])
    lines = []
    for column, name in enumerate(names):
        values = [row[column] for row in levels]
        points = [(0.0, values[0])]
        for index in range(1, len(codes)):
            if values[index] != values[index - 1]:
                change = spans[index][0]
                points += [(change, values[index - 1]), (change + CONTROL_EDGE, values[index])]
        if len(points) == 1:
            lines.append(f"vctl_{name} {name} 0 {{{values[0]}*vdd}}")
        else:
            body = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points)
            lines.append(f"vctl_{name} {name} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def slicer_instance(name, ports, clock, output):
    """One slicer on the bench's ctle-like input, clocked from clock, its q driving output."""
    nodes = {"inp": "slp", "inn": "sln", "thp": "slth", "thn": "slth", "clk": clock,
             "q": output, "qb": f"{output}_b", "vdd": "vdd_slc", "vss": "0"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise ValueError(f"slicer port {', '.join(unknown)} has no connection in the pi bench")
    return f"{name} {' '.join(nodes[port] for port in ports)} slicer"


def clock_load(netlist_text):
    """The cells whose clock inputs hang on ck and ckb in the lane.

    rx_afe clocks two slicers on ck and two on ckb, and rx_deser hangs the two
    retiming latches and the first divider on both.  The divider's outputs
    carry only their wire load here, because the 4 GHz latches that they clock
    in the lane load c4 and c4b, not ck.
    """
    ports = subckt_ports(netlist_text, "slicer")
    lines = [f"rsl_p slp_src slp {{{SLICER_SOURCE_OHMS}*rscale}}", f"rsl_n sln_src sln {{{SLICER_SOURCE_OHMS}*rscale}}",
             f"vsl_p slp_src 0 {SLICER_INPUT[0]}", f"vsl_n sln_src 0 {SLICER_INPUT[1]}",
             f"vsl_th slth 0 {SLICER_THRESHOLD}",
             slicer_instance("xsde", ports, "ck", "deven"),
             slicer_instance("xsee", ports, "ck", "eeven"),
             slicer_instance("xsdo", ports, "ckb", "dodd"),
             slicer_instance("xseo", ports, "ckb", "eodd"),
             "xretime_data dodd ck ckb do vdd_des 0 latch",
             "xretime_error eodd ck ckb eo vdd_des 0 latch",
             "xdivide4 ckb ck c4 c4b c4lead vdd_des 0 div2"]
    lines += [f"cw_{node} {node} 0 {{cwire*cscale}}"
              for node in ("ck", "ckb", "deven", "eeven", "dodd", "eodd", "do", "eo", "c4", "c4b", "c4lead")]
    return "\n".join(lines) + "\n"


def deck(header, netlist, rx_clk, codes, data_file, step=STEP, first_settle=FIRST_SETTLE, hold=HOLD):
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    pisweep.corner_vdd(header_text)
    for cell in ("pi", "clkbuf", "bias", "slicer", "latch", "div2"):
        if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", netlist_text):
            raise ValueError(f"netlist holds no .subckt {cell}")
    subckt_ports(Path(rx_clk).read_text(), "rx_clk")
    spans = schedule(len(codes), first_settle, hold)
    includes = [f".include {Path(name).resolve()}" for name in (header, netlist, rx_clk)]

    lines = ["* interpolator codes on rx_clk, bias cell and the lane's clock load", *includes, ""]

    # supplies, one per energy group
    lines += [f"v{group} {net} 0 {{vdd}}" for group, net in
              (("pi", "vdd_pi"), ("ckb", "vdd_ckb"), ("bias", "vdd_bias"), ("slc", "vdd_slc"), ("des", "vdd_des"))]
    lines += ["xbias vbn_ctle vbn_pi vbn_pk vref vdd_bias vdd_bias 0 bias", "cw_vbn_pi vbn_pi 0 {cwire*cscale}", ""]

    lines.append(pisweep.bench_clock_sources())
    lines.append(control_sources(codes, spans))

    ports = " ".join(["ip in qp qn"] + [f"q{k}" for k in range(16)] + ["si sq vbn_pi ck ckb vdd_pi vdd_ckb 0"])
    lines += [f"xclk {ports} rx_clk", ""]
    lines.append(clock_load(netlist_text))

    lines += [".ic v(ck)=0 v(ckb)={vdd}",
              f".tran {step:.3g} {spans[-1][1]:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "run", f"wrdata {data_file} {' '.join(COLUMNS[1:])}", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_delay(time, reference, clock, level, stop, period=PERIOD):
    """Delay (s) of the last rising crossing of level by clock before stop, after the latest rising zero crossing of reference.

    The last edge is taken rather than the edges of a fixed window, because a
    delay near zero or one period would put an edge on the window's boundary.
    """
    reference_edges = crossings(time, reference, 0.0, "rise")
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges < stop]
    if not len(edges) or edges[-1] < stop - 1.25 * period:
        raise ValueError(f"no rising clock edge in the period before {stop:.4g} s")
    earlier = reference_edges[reference_edges <= edges[-1]]
    if len(earlier) < 2 or abs(earlier[-1] - earlier[-2] - period) > 0.1 * period:
        raise ValueError(f"no reference edge one period before the clock edge at {edges[-1]:.4g} s")
    return float((edges[-1] - earlier[-1]) % period)


def delays(data, codes, spans, vdd, period=PERIOD):
    """Delay of every code at the end of its hold, keyed by code (a later reading replaces an earlier one)."""
    time, reference, ck = data["time"], data["v(ip)-v(in)"], data["v(ck)"]
    return {code: edge_delay(time, reference, ck, vdd / 2, end, period) for code, (_, end) in zip(codes, spans)}


def figures_from_delays(found, period=PERIOD):
    if sorted(found) != list(range(CODES)):
        raise ValueError(f"need a delay for each of the {CODES} codes")
    ordered = np.array([found[code] for code in range(CODES)])
    steps = pisweep.steps_degrees(ordered, period)
    return {"reversals": pisweep.reversals(ordered, period),
            "inl_deg": pisweep.inl_degrees(ordered, period),
            "step_max_deg": float(np.max(steps)),
            "step_min_deg": float(np.min(steps)),
            "delay_code0_ps": 1e12 * found[0]}


def run(header, netlist, folder, step=STEP, first_settle=FIRST_SETTLE, hold=HOLD, name="pi"):
    vdd = pisweep.corner_vdd(Path(header).read_text())
    codes = sequence()
    spans = schedule(len(codes), first_settle, hold)
    data_file = folder / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    text = deck(header, netlist, lane.spice_level("rx_clk"), codes, data_file.name, step, first_settle, hold)
    _, cpu = ngspice.run(folder, name, text)
    data = waves.read_wrdata(data_file, COLUMNS)
    found = delays(data, codes, spans, vdd)
    figures = figures_from_delays(found)

    # code 0 read after start-up against code 0 read after code 63
    first = edge_delay(data["time"], data["v(ip)-v(in)"], data["v(ck)"], vdd / 2, spans[0][1])
    figures["code0_repeat_deg"] = float((360 * (found[0] - first) / PERIOD + 180) % 360 - 180)

    window = data["time"] >= spans[1][0]
    time = data["time"][window]
    figures["power_pi_mw"] = -1e3 * vdd * float(np.trapezoid(data["i(vpi)"][window], time) / (time[-1] - time[0]))
    figures["cpu_seconds"] = cpu
    return figures, found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--hold", type=float, default=HOLD)
    parser.add_argument("--first-settle", type=float, default=FIRST_SETTLE)
    parser.add_argument("--delays", action="store_true", help="print the delay of every code")
    args = parser.parse_args(argv)
    given = corners.from_signoff()
    if given:
        header, netlist, folder = given[:3]
    else:
        folder = args.folder or lane.ROOT / "build" / "pi" / args.corner
        header, netlist, _ = lane.standalone(args.corner, folder)
    figures, found = run(header, netlist, folder, args.step, args.first_settle, args.hold)
    if args.delays:
        for code in range(CODES):
            print(f"delay_code{code:02d}_ps = {1e12 * found[code]:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
