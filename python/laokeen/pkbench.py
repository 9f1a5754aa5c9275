"""Detector bench: shaped pilots read through the detector with mismatch and decoded by each die's own calibration."""

import argparse
import itertools
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laokeen import characterise, corners, decode, ladder_table, ngspice, pklaw, pkshape, waves

ROOT = Path(__file__).resolve().parents[2]
SEEDS = (1, 2, 3, 4, 5)
SHAPES = ("long", "short")
PATTERNS = decode.PATTERNS
POLARITIES = decode.POLARITIES
SWEEP_PEAKS_MV = (20, 40, 80, 125)
# the five CI seeds share the scope, so that both ends, patterns, polarities and shapes are read
QUICK_SCOPE = {1: ((20, "pilot_p", 0),), 2: ((20, "pilot_d", 1),), 3: ((125, "pilot_p", 1),),
               4: ((125, "pilot_d", 0),), 5: ((50, "pilot_p", 0),)}
LEAVES = ["rx_term", "ctle", "bias", "slicer", "pkdet", "cmp", "ladder"]
SIGMA_ONE_FIN = 15e-3
MISMATCH_CELLS = ("pkdet", "cmp", "slicer1", "slicer2", "slicer3", "slicer4")
LADDER_BUFFER_NETS = {"rb_tail", "rb_out", "rb_mirror", "fb_tail", "fb_out", "fb_mirror"}
SLICER_CLOCKS = ("ck", "ckb", "ck", "ckb")
# the decks carry only the part of the ladder that they use, because the whole cell triples their CPU time
LADDER_PARTS = {
    "ladder_reference": (("rfp", "rfn", "rfm"),
                         [*(f"rf{bit}" for bit in range(4)), "vref", "rfp", "rfn", "rfm", "vdd", "vss"]),
    "ladder_reading": (("rdp", "rdn"), [*(f"rd{bit}" for bit in range(6)), "vref", "rdp", "rdn", "vdd", "vss"])}
PARALLEL = 3
WAVE = 2
SOLVE_RUNS = 10
# largest step of a run that stalled on its time step at the clock's 5 ps
RETRY_STEP = 4e-12
# a solve must end within this of zero drift, because the drift rises steeply below the hold and falls
# slowly above it, so interpolation across a wider bracket misplaces the hold by millivolts
SETTLE_WIDTH = 2e-3
# a run whose drift per period is under CLOSE times the slope ends its solve alone, and its hold is moved to zero
# drift at that slope; with the slope off by a factor of 0.6 or 1.6 such holds lay within 0.09 mV of the
# bracketed holds of the same solves in the CI runs at tt, ss and ff
CLOSE = 0.15e-3
# each solve starts this far under the hold it expects, where the drift still follows the hold
BELOW = 1e-3
BELOW_FRACTION = 0.02
# or this fraction under it where the die has read nothing in that range yet, because the drift above the
# hold says little and below it says much
GUESS_FRACTION = 0.15
# drift per period per volt of hold near zero drift, until the die's own solves have measured it
SLOPE_GUESS = 0.3
# a newton step aims this far past the zero, as far as the bracket it would close stays within SETTLE_WIDTH
MARGIN = 0.3e-3
MARGIN_FRACTION = 0.25
# above the hold the drift levels off at the bleed's rate, so a run that drifts down faster than this
# says little about how far above the hold it started
SATURATED = 1.2e-3
# steps down from runs at the bleed's rate are at least this and double, and newton steps up beyond FAR are
# halved past it, because the drift's slope steepens well below the hold
WALK = 1e-3
FAR = 3e-3
# far below the hold the drift per period grows about as slope * x * (1 + CURVE * x) with the distance x, so a
# step up is no longer than that law gives; first pilots that started 83 mV (ss), 32 mV (tt) and 22 mV (ff)
# below their holds fit 30, 50 and 54 per volt, and the largest is taken because a run that lands above the
# hold walks down at the bleed's rate
CURVE = 55.0
# above the hold the drift levels off towards the bleed's rate, about as -BLEED * (1 - exp(-slope * x / BLEED)) at
# a distance x, so a lone run more than FAR above steps down by what that law gives, less a margin; at ss it put
# nine such runs within 2.3 mV of their holds, where the drift over the slope fell up to 4.3 mV short
BLEED = 1.5e-3
# a secant is taken only between runs that drift less than this, because further below the hold its bend makes
# the secant overstate the slope near zero drift
NEAR = 2e-3
SAR_BITS = 6
SAR_STEP = 1e-9
CONVERSIONS = decode.CONVERSIONS
TOP_CODE = ladder_table.CODES - 1
ZERO_CODE = ladder_table.READING_FINE_BELOW
CLOCK_OHMS = 50
# a first guess of hold per mV of peak in each range, replaced by the die's own readings once it has any
GAIN_GUESS = {0: 0.72, 1: 0.29, 2: 0.12}
# the first solve of range 0 expects this gain instead, under every corner's, because a solve that starts above
# its hold walks down at the bleed's rate; the first seed's 20 mV pilot read 0.17 a mV at ss, 1.3 at tt and
# 1.6 at ff
FIRST_GAIN = 0.25
# a hold expected in a range that the die has not read yet scales range 0's gain by this; at tt two seeds read
# range 1 at 0.48 and 0.55 of the first seed's range 0 gain, and range 2 takes the divider's design ratio of 0.4
# to range 1
RANGE_RATIO = {0: 1.0, 1: 0.5, 2: 0.2}
# the hold saturates near 75 mV above its baseline, under the reading string's top
HOLD_TOP_MV = 60.0
RAMP_MV = 5.0
RAMP_CYCLES = 16
# the fine ramps keep the grid of the 16 levels within RAMP_MV, so an offset found between two coarse levels
# is the one that the whole ramp of ±RAMP_MV (or the one next to it) gives
FINE_MV = 2 * RAMP_MV / (RAMP_CYCLES - 1)
COARSE_MV = (-13.0, 15.0)
COARSE_CYCLES = 8
# a decision is sampled this long after the start of its cycle, and the clock rises at CLOCK_RISE
DECIDED = 0.95e-9
CLOCK_RISE = 0.55e-9
# at 10 ps a comparator ramp of one seed at tt turned one decision near its offset over, so it keeps 5 ps
RAMP_STEP = 5e-12
# 4 ps moved the front end's pulses by under 0.6% of their peak from 2 ps, for half of the CPU time; each stop
# leaves the tail that the pulse check asks after the channel's peak
PULSE_STEP = 4e-12
PULSE_STOPS = {"long": 3.4e-9, "short": 2.4e-9}
DETECTOR = "xd inp inn ref dbl pol rng0 rng1 rst en vbn_pk ck ckb refck rfp rfn rfm holdp holdn vdd 0 pkdet"
LAST_STAGE = "xd.out"
CHAIN_AC = 1e-3
CHAIN_FREQUENCY = 2e9
TOP_REFERENCE = 15


# netlist

def copies(text, cell, count):
    """The netlist with the subcircuit cell also defined as cell1 to cellN, so each instance can draw its own."""
    block = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n?", text)
    if not block:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    body = block[0] if block[0].endswith("\n") else block[0] + "\n"
    extra = [re.sub(rf"(?im)^(\.subckt|\.ends) {cell}\b", rf"\1 {cell}{index}", body, count=2)
             for index in range(1, count + 1)]
    return text.rstrip("\n") + "\n" + "".join(extra)


def part(text, cell, ports, name, shared=("vdd", "vss", "vref")):
    """Subcircuit name holding the elements of cell that reach the ports given through any of their pins,
    except through the shared nets, with the cell's pins that it uses in the cell's order."""
    block = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*", text)
    if not block:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    header, *body = block[0].splitlines()
    pins = header.split()[2:]
    if not set(ports) <= set(pins):
        raise ValueError(f"{cell} has no pins {sorted(set(ports) - set(pins))}")
    elements = []
    for line in body[:-1]:
        fields = line.split()
        if fields and fields[0][0] in "NnRrCc":
            elements.append((line, set(fields[1:5] if fields[0][0] in "Nn" else fields[1:3])))
    reached, chosen = set(ports), set()
    while grown := [index for index, (_, nets) in enumerate(elements) if index not in chosen and nets & reached]:
        for index in grown:
            chosen.add(index)
            reached |= elements[index][1] - set(shared)
    used = reached | {net for index in chosen for net in elements[index][1]}
    outer = [pin for pin in pins if pin in used]
    lines = [f".subckt {name} {' '.join(outer)}", *(elements[index][0] for index in sorted(chosen)), f".ends {name}"]
    return "\n".join(lines) + "\n", outer


def parameter(line, name, default=None):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)", line)
    if not found:
        if default is None:
            raise ValueError(f"device line has no {name}: {line}")
        return default
    return float(found[1])


def mismatch(text, seed, cells=MISMATCH_CELLS, buffer_nets=LADDER_BUFFER_NETS):
    """Netlist with delvtrand on every device of the cells named and of the ladder's buffers.

    Each shift is drawn in netlist order from a normal of sigma 15 mV / sqrt(nfin * m) with the seed given.
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    draw = np.random.default_rng(seed)
    lines, shifts, cell = [], {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields and fields[0].lower() == ".ends":
            cell = None
        elif fields and fields[0][0] in "Nn" and cell is not None:
            chosen = cell in cells or (cell == "ladder" and buffer_nets & set(fields[1:4]))
            if chosen:
                if "delvtrand" in line:
                    raise ValueError(f"{cell}.{fields[0]} already carries delvtrand")
                sigma = SIGMA_ONE_FIN / math.sqrt(parameter(line, "nfin") * parameter(line, "m", 1.0))
                shift = float(draw.normal(0.0, sigma))
                line = f"{line} delvtrand={shift:.6g}"
                shifts[f"{cell}.{fields[0]}"] = shift
        lines.append(line)
    missing = [name for name in cells if not any(key.startswith(f"{name}.") for key in shifts)]
    if missing:
        raise ValueError(f"no devices of {', '.join(missing)} in the netlist")
    return "\n".join(lines) + "\n", shifts


def seeded_cells(text, seed):
    """Cells of one seed, with the ladder's reference and reading parts cut from its mismatched netlist."""
    text, shifts = mismatch(copies(text, "slicer", len(SLICER_CLOCKS)), seed)
    for name, (ports, pins) in LADDER_PARTS.items():
        cut, outer = part(text, "ladder", ports, name)
        if outer != pins:
            raise ValueError(f"the ladder's {name} has pins {outer}, expected {pins}")
        text += cut
    return text, shifts


# conversions

def sar(hold_at, taps, offset=0.0, first=0):
    """Code of one six-step successive approximation, decision n taken on hold_at(first + n)."""
    code = 0
    for step in range(SAR_BITS):
        trial = code | 1 << (SAR_BITS - 1 - step)
        if hold_at(first + step) - offset >= taps[trial]:
            code = trial
    return code


def conversions(hold_at, taps, offset=0.0):
    """Four conversions back to back; hold_at takes the decision's index, at 1 GHz."""
    if len(taps) != ladder_table.CODES or any(b <= a for a, b in zip(taps, taps[1:])):
        raise ValueError("the reading taps must be 64 and rise with the code")
    if not math.isfinite(offset):
        raise ValueError(f"comparator offset {offset!r} is not finite")
    return tuple(sar(hold_at, taps, offset, index * SAR_BITS) for index in range(CONVERSIONS))


def periodic_hold(time, difference, start, phase, period=pklaw.PERIOD):
    """hold_at for conversions: the settled difference over one period from start, repeated, from phase."""
    inside = (time >= start) & (time <= start + period)
    if inside.sum() < 8 or time[-1] < start + period:
        raise ValueError("the run does not cover a whole pilot period after its start")
    grid, values = time[inside] - start, difference[inside]

    def hold_at(decision):
        return float(np.interp((phase + decision * SAR_STEP) % period, grid, values))
    return hold_at


def drive_peak(pattern, pulse, peak_mv, pol):
    """The largest peak of either sign to ask of a shaped pilot so that the peak that polarity pol holds, the
    positive one or with pol set the negative one, is peak_mv. Pilot D's two peaks differ by the cursors."""
    wave = pklaw.periodic(pattern, pulse)
    held = float(np.max(wave)) if pol == 0 else float(-np.min(wave))
    if held <= 0:
        raise ValueError(f"{pattern} has no peak of the sign that polarity {pol} holds")
    return peak_mv * float(np.max(np.abs(wave))) / held


# zero-drift search

def next_hold(samples, slope, curve=CURVE, bleed=BLEED):
    """Start of the next run of a zero-drift search from its samples (hold, drift), all in V.

    Newton steps from the sample nearest zero drift, at the secant slope of the two nearest once there
    are two that drift under NEAR, or else at slope. A step up past FAR is halved past it, and it is no
    longer than the distance at which the drift's law of curve gives that drift. A lone run more than FAR
    above the hold by its drift steps down to a margin short of the distance at which the drift's law of
    bleed gives its drift, so that the next run lies just above the hold. Until the samples
    bracket zero the step goes a margin past the zero, and inside a bracket it stops a margin short
    of the zero on the far side, so that the next run and the nearer end make a narrow bracket. Samples that
    drift down at the bleed's rate only say that the hold lies lower, so they take doubling steps down. A
    step that would leave a bracket, that follows two runs inside a bracket narrower than 2 FAR that both
    ended above the hold, or that would land near an upper end drifting at the bleed's rate, is replaced by
    the bracket's midpoint, and one that would land next to either end is moved inwards.
    """
    if not samples or not slope > 0:
        raise ValueError(f"a search step needs samples and a positive slope, got {samples!r} and {slope!r}")
    usable = [point for point in samples if point[1] > -SATURATED]
    if not usable:
        lowest = min(samples)
        return lowest[0] - max(-lowest[1] / slope, WALK) * 2 ** (len(samples) - 1) - MARGIN
    ordered = sorted(usable, key=lambda point: abs(point[1]))
    secant = None
    if len(ordered) > 1 and ordered[0][0] != ordered[1][0] and abs(ordered[1][1]) < NEAR:
        secant = (ordered[1][1] - ordered[0][1]) / (ordered[0][0] - ordered[1][0])
        # below the hold the secant of a run further down overstates the slope near zero drift
        if secant > 0:
            slope = min(max(secant, slope / 4), slope if ordered[0][1] > 0 else slope * 4)
    nearest = ordered[0]
    step = nearest[1] / slope
    if step > FAR:
        step = FAR + (step - FAR) / 2
        if curve > 0:
            step = min(step, (math.sqrt(1 + 4 * curve * nearest[1] / slope) - 1) / (2 * curve))
    margin = min(MARGIN + MARGIN_FRACTION * abs(step), max(MARGIN, 0.9 * SETTLE_WIDTH - abs(step)))
    if not pklaw.zero_bracketed(samples):
        if step < -FAR and bleed > 0 and secant is None:
            return nearest[0] + bleed / slope * math.log(1 + nearest[1] / bleed) + MARGIN
        return nearest[0] + step + math.copysign(margin, step)
    low = max(point for point in samples if point[1] > 0)
    high = min(point for point in samples if point[1] <= 0)
    zero = nearest[0] + step
    target = zero + margin if zero - low[0] < high[0] - zero else zero - margin
    stalled = pklaw.zero_bracketed(samples[:-1]) and samples[-1][1] <= 0 and samples[-2][1] <= 0
    if (stalled and high[0] - low[0] < 2 * FAR) or not low[0] < target < high[0]:
        return (low[0] + high[0]) / 2
    inset = min(0.15 * (high[0] - low[0]), 2 * MARGIN)
    # a run that drifts down at the bleed's rate lies at least about SATURATED / slope above the hold, so a run
    # that near it would say as little as it did
    if high[1] <= -SATURATED and target > high[0] - SATURATED / slope:
        return (low[0] + high[0]) / 2
    return min(max(target, low[0] + inset), high[0] - inset)


def newton(measure, start, slope=SLOPE_GUESS, runs=SOLVE_RUNS, width=SETTLE_WIDTH, curve=CURVE,
           bleed=BLEED):
    """Samples (hold, drift) from measure until they bracket zero drift within width, or the last drifts
    under pklaw's tolerance with zero bracketed, or the last drifts under CLOSE times slope, or runs are spent.

    A sample's hold is taken where the drift is measured, which lies a few tenths of a millivolt from the
    start of its run even near zero drift, so each run starts where the step wants it less that shift
    in the sample nearest zero drift, unless that sample drifts up by WALK or more.
    """
    samples, shifts = [measure(start)], [0.0]
    shifts[0] = samples[0][0] - start
    while len(samples) < runs:
        if abs(samples[-1][1]) <= CLOSE * slope:
            break
        if pklaw.zero_bracketed(samples) and (pklaw.bracket(samples) <= width
                                              or abs(samples[-1][1]) < pklaw.DRIFT_TOLERANCE):
            break
        nearest = min(range(len(samples)), key=lambda index: abs(samples[index][1]))
        # a run that starts well below the hold charges it by millivolts before the drift is sampled, which
        # says nothing of the shift of a run that starts near the hold
        shift = shifts[nearest] if samples[nearest][1] < WALK else 0.0
        begin = next_hold(samples, slope, curve, bleed) - shift
        samples.append(measure(begin))
        shifts.append(samples[-1][0] - begin)
    return samples


def settled_hold(samples, slope):
    """Zero-drift hold of a solve's samples, or where they do not bracket it, the last moved to zero drift."""
    if pklaw.zero_bracketed(samples):
        return pklaw.zero_drift(samples)
    hold, change = samples[-1]
    if not abs(change) <= CLOSE * slope:
        raise ValueError(f"the drift samples do not bracket zero and the last drifts {1e3 * change:+.3f} mV")
    return hold + change / slope


def slope_of(samples):
    """Fall of the drift per period per volt of hold across the narrowest pair of samples that bracket zero,
    or None."""
    try:
        return -characterise.drift_slope(samples)
    except ValueError:
        return None


# calibration

def first_amplitude_code(peak_mv):
    """The reference code whose amplitude lies nearest at or below the peak, within 1 to 15."""
    below = [code for code in range(1, decode.REFERENCE_CODES)
             if decode.reference_amplitude(code) <= peak_mv * (1 + 1e-9)]
    return max(below, default=1)


def next_reference(points, reading_mv, start):
    """Next reference code to read so that the points bracket reading_mv, or None when they do.

    points maps codes already read to their reading in mV of tap, None at the top code. The decode needs
    the first code that reads at or above the reading, or that ends the range's table, or no code left,
    and the code just below it, since it interpolates between neighbours and from (0, 0) below code 1.
    """
    if not points:
        return start
    codes = sorted(points)
    kept = codes[:len(decode.usable([(decode.reference_amplitude(code), points[code]) for code in codes]))]
    above = [code for code in codes if code not in kept or points[code] >= reading_mv]
    if not above:
        highest = max(points)
        return None if highest == decode.REFERENCE_CODES - 1 else highest + 1
    upper = min(above)
    if upper == 1 or upper - 1 in points:
        return None
    return upper - 1


def table(points):
    """Calibration points of the codes read, by the decode's own rule."""
    return decode.calibration([(decode.reference_amplitude(code), points[code]) for code in sorted(points)])


# figures

def worst(errors):
    """Largest magnitude in a mapping of errors, with its key."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    for key, value in errors.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"error {key} is {value!r}")
    key = max(errors, key=lambda each: abs(errors[each]))
    return key, abs(errors[key])


def spreads(decoded):
    """Largest difference between shapes read at one seed, peak, pattern and polarity, in % of peak."""
    groups = {}
    for (seed, shape, pattern, peak, pol), value in decoded.items():
        groups.setdefault((seed, pattern, peak, pol), {})[shape] = value
    return {key: 100 * (max(values.values()) - min(values.values())) / key[2]
            for key, values in groups.items() if len(values) > 1}


def figures_of(results):
    """Printed figures of every seed that finished: errors, spread of shapes, and each seed's own state."""
    figures, errors, decoded = {}, {}, {}
    for seed, die in sorted(results.items()):
        seed_errors = {}
        for (shape, pattern, peak, pol), reading in sorted(die.readings.items()):
            label = f"s{seed}_{pattern}_{shape}_{peak:g}mv_pol{pol}"
            error = 100 * (reading["decoded_mv"] - peak) / peak
            seed_errors[(shape, pattern, peak, pol)] = error
            decoded[(seed, shape, pattern, peak, pol)] = reading["decoded_mv"]
            figures[f"{label}_range"] = reading["range"]
            figures[f"{label}_reading_mv"] = reading["reading_mv"]
            figures[f"{label}_error_pct"] = error
        figures[f"s{seed}_chain_gain"] = die.chain["gain"]
        figures[f"s{seed}_last_stage_mv"] = die.chain["stage_mv"]
        figures[f"s{seed}_comparator_offset_mv"] = die.comparator["offset_mv"]
        figures[f"s{seed}_string_top_mv"] = die.comparator["top_mv"]
        figures[f"s{seed}_reference_top_mv"] = die.chain["reference_top_mv"]
        figures[f"s{seed}_reference_scale"] = die.chain["reference_scale"]
        for (rng, pol), base in sorted(die.baselines.items()):
            figures[f"s{seed}_baseline_r{rng}_pol{pol}_mv"] = base["hold_mv"]
            figures[f"s{seed}_baseline_r{rng}_pol{pol}_code"] = sum(base["codes"]) / CONVERSIONS
        for (rng, pol, pattern), points in sorted(die.references.items()):
            for code, reading in sorted(points.items()):
                name = f"s{seed}_reference_r{rng}_pol{pol}_{pattern}_{decode.reference_amplitude(code):.1f}mv"
                figures[name] = math.inf if reading is None else reading
        figures[f"s{seed}_error_pct"] = worst(seed_errors)[1]
        errors |= {(seed, *key): value for key, value in seed_errors.items()}
    figures["error_pct"] = worst(errors)[1]
    shape_spreads = spreads(decoded)
    if not shape_spreads:
        raise ValueError("no seed read both shapes at one peak, so no shape spread can be given")
    figures["shape_spread_pct"] = max(shape_spreads.values())
    return figures


def record(runs, seeds, command):
    """Markdown record of a sweep at each corner, failed seeds included. runs maps a corner to its figures
    and failures."""
    lines = ["# Detector sweep", "", f"Generated by `make pkdet-sweep` (`{command}`). Do not edit.", "",
             f"Every figure comes from the schematic. {len(seeds)} mismatch seeds ({seeds[0]} to {seeds[-1]}) read "
             f"pilots P and D with the long channel's and the short trace's pulse shapes at "
             f"{', '.join(f'{peak:g}' for peak in SWEEP_PEAKS_MV)} mV peak in both polarities, each decoded "
             "through the seed's own calibration."]
    for corner, (figures, failures) in runs.items():
        lines += ["", f"## {corner}", "", "| Figure | Value |", "|---|---|",
                  f"| Worst reading error (%) | {figures.get('error_pct', math.nan):.2f} |",
                  f"| Worst spread of the two shapes at equal peak (% of peak) | "
                  f"{figures.get('shape_spread_pct', math.nan):.2f} |",
                  f"| Seeds that failed | {len(failures)} |",
                  f"| CPU time (s) | {figures.get('cpu_seconds', math.nan):.0f} |", "",
                  "| Seed | Worst error (%) | Chain gain | Comparator offset (mV) | Baseline, range 0, pol 0 (mV) |",
                  "|---|---|---|---|---|"]
        for seed in seeds:
            if seed in failures:
                lines.append(f"| {seed} | failed: {failures[seed]} | | | |")
                continue
            lines.append(f"| {seed} | {figures[f's{seed}_error_pct']:.2f} | {figures[f's{seed}_chain_gain']:.2f} "
                         f"| {figures[f's{seed}_comparator_offset_mv']:.2f} "
                         f"| {figures.get(f's{seed}_baseline_r0_pol0_mv', math.nan):.2f} |")
    return "\n".join(lines) + "\n"


def scope(seed, full):
    if full:
        return tuple(itertools.product(SWEEP_PEAKS_MV, PATTERNS, POLARITIES))
    if seed not in QUICK_SCOPE:
        raise ValueError(f"seed {seed} has no share of the quick scope, which runs seeds {sorted(QUICK_SCOPE)}")
    return QUICK_SCOPE[seed]


# decks

def bits(name, code, width):
    return [f"v{name}{bit} {name}{bit} 0 {{vdd}}" if code >> bit & 1 else f"v{name}{bit} {name}{bit} 0 0"
            for bit in range(width)]


def reference_lines(rf):
    return "\n".join([*bits("rf", rf, 4), "xlf rf0 rf1 rf2 rf3 vref rfp rfn rfm vdd 0 ladder_reference"])


def reading_lines(rd):
    return "\n".join([*bits("rd", rd, SAR_BITS),
                      f"xlr {' '.join(f'rd{bit}' for bit in range(SAR_BITS))} vref rdp rdn vdd 0 ladder_reading"])


def load(ref=False):
    """What the detector shares its nets with. Its hold carries the comparator with its clock held low, and its
    input the four slicers clocked at 8 GHz, which a reference reading leaves out because the input select
    then isolates their node. The comparator's tap inputs sit on the reference rest tap, or on vref where
    the reference taps are not in the deck."""
    slicers = [f"xs{index} inp inn srccm srccm {clock} d{index} d{index}b vdd 0 slicer{index}"
               for index, clock in enumerate(SLICER_CLOCKS, start=1)]
    slicers += [f"cd{index}{side} d{index}{side} 0 {{1f*cscale}}" for index in range(1, 5) for side in ("", "b")]
    taps = "rfm rfm" if ref else "vref vref"
    return "\n".join([*([] if ref else slicers), "vclk1 clk1r 0 0", f"rclk1 clk1r clk1 {CLOCK_OHMS}",
                      f"xcmp holdp holdn {taps} clk1 q qb vdd 0 cmp", "cq q 0 {1f*cscale}", "cqb qb 0 {1f*cscale}"])


def ramp_points(low_mv, high_mv, cycles):
    """Staircase of differential hold, one level a comparator cycle, changed well ahead of each edge."""
    levels = np.linspace(low_mv, high_mv, cycles) / 1e3
    points = [(0.0, levels[0])]
    for index in range(1, cycles):
        at = index * SAR_STEP + 0.1e-9
        points += [(at, levels[index - 1]), (at + 20e-12, levels[index])]
    return levels, points


def comparator_deck(setup, title, cm, points, early=False):
    def source(name, sign):
        pwl = " ".join(f"{time:.5g} {cm + sign * level / 2:.6f}" for time, level in points)
        return [f"v{name} {name}r 0 pwl({pwl})", f"r{name} {name}r {name} 1k"]
    end = (len(points) // 2 + 1) * SAR_STEP
    # the run stops at the first high decision; the probe ignores q until the first decision, because the
    # latch's operating point can leave q high or midway
    probe = [f"bready ready 0 v = v(q) * u(time - {DECIDED:.3g})"] if early else []
    halt = [f"stop when v(ready) > {0.9 * setup.vdd:.4f}"] if early else []
    return "\n".join([
        f"* {title}", setup.includes(), "vdd vdd 0 {vdd}", "xbias vbn_ctle vbn_pi vbn_pk vref vdd vdd 0 bias",
        reading_lines(ZERO_CODE),
        *source("holdp", 1), *source("holdn", -1),
        f"vclk clkr 0 pulse(0 {{vdd}} {CLOCK_RISE:.3g} 20p 20p 0.38n {SAR_STEP:.4g})", f"rclk clkr clk {CLOCK_OHMS}",
        "xcmp holdp holdn rdp rdn clk q qb vdd 0 cmp", "cq q 0 {1f*cscale}", "cqb qb 0 {1f*cscale}", *probe,
        f".tran {RAMP_STEP:.3g} {end:.4g}", ".control", "set wr_singlescale", "set wr_vecnames", *halt, "run",
        f"wrdata {title.split()[0]}.txt v(q) v(rdp) v(rdn) v(xlr.rtop)", ".endc", ".end"])


def decisions_of(time, q, cycles, vdd, early=False):
    """Decisions of a staircase run. A run that stopped at its first high decision gives the decisions up
    to that one. It gives None where it stopped after that cycle's sample, on a decision that regenerated
    too slowly, and the staircase must then be run whole."""
    decisions = []
    for index in range(cycles):
        if index * SAR_STEP + DECIDED > time[-1]:
            break
        decisions.append(int(pklaw.sample(time, q, index * SAR_STEP + DECIDED) > vdd / 2))
    if len(decisions) == cycles:
        return decisions
    if not early:
        raise ValueError(f"the ramp ended at {time[-1]:.4g} s, before its {cycles} decisions")
    if decisions == [1]:
        return decisions
    if 1 in decisions or time[-1] <= len(decisions) * SAR_STEP + CLOCK_RISE:
        return None
    return decisions + [1]


def on_grid(level_mv, up):
    """The fine ramp's level next to level_mv, above it or below it."""
    steps = (level_mv + RAMP_MV) / FINE_MV
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return -RAMP_MV + steps * FINE_MV


def flip(levels, decisions):
    """Level midway between the last decision low and the first high of a rising staircase."""
    if len(levels) != len(decisions) or not decisions:
        raise ValueError("one decision is needed for every level")
    if decisions[0] or not decisions[-1]:
        raise ValueError("the comparator did not change its decision within the ramp")
    first = decisions.index(1)
    if any(not decision for decision in decisions[first:]):
        raise ValueError(f"the comparator decisions are not monotonic over the ramp: {decisions}")
    return (levels[first - 1] + levels[first]) / 2


def comparator(setup, cm):
    """Input offset of the comparator against the reading string at its zero code, and the string's top.

    A coarse staircase of 4 mV steps from -13 to +15 mV finds the two levels around the offset, and a fine
    one of 2/3 mV steps between them resolves it to a third of a millivolt. Both stop at their first high
    decision. An offset under the coarse staircase is looked for on the fine ramp from -15 to -5 mV, and one
    outside that or above +15 mV is found on a ramp of 16 levels over ±40 mV first and then on one of
    ±5 mV around it.
    """
    def ramp(tag, low, high, cycles=RAMP_CYCLES, early=False):
        levels, points = ramp_points(low, high, cycles)
        name = f"cmp_{tag}"
        try:
            setup.ngspice(name, comparator_deck(setup, f"{name} comparator offset", cm, points, early))
        except RuntimeError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # a level within microvolts of the offset regenerates so slowly that the time step can collapse,
            # so the ramp is moved by a third of its step and run once more
            shift = (high - low) / (cycles - 1) / 3
            levels, points = ramp_points(low + shift, high + shift, cycles)
            setup.ngspice(f"{name}_moved",
                          comparator_deck(setup, f"{name}_moved comparator offset", cm, points, early))
            name = f"{name}_moved"
        data = waves.read_wrdata(setup.folder / f"{name}.txt", ["time", "v(q)", "v(rdp)", "v(rdn)", "v(xlr.rtop)"])
        decisions = decisions_of(data["time"], data["v(q)"], cycles, setup.vdd, early)
        if decisions is None:
            return ramp(f"{tag}_whole", low, high, cycles)
        return list(levels[:len(decisions)]), decisions, data

    levels, decisions, data = ramp("coarse", *COARSE_MV, COARSE_CYCLES, early=True)
    if decisions[0]:
        levels, decisions, data = ramp("next", -3 * RAMP_MV, -RAMP_MV, early=True)
    elif decisions[-1]:
        first = decisions.index(1)
        low, high = on_grid(1e3 * levels[first - 1], False), on_grid(1e3 * levels[first], True)
        levels, decisions, data = ramp("fine", low, high, round((high - low) / FINE_MV) + 1, early=True)
    if decisions[0] or not decisions[-1]:
        levels, decisions, data = ramp("wide", -8 * RAMP_MV, 8 * RAMP_MV)
        centre = 1e3 * flip(levels, decisions)
        levels, decisions, data = ramp("centred", centre - RAMP_MV, centre + RAMP_MV)
    level = flip(levels, decisions)
    tap = pklaw.sample(data["time"], data["v(rdp)"] - data["v(rdn)"], 0.5e-9)
    return {"offset_mv": 1e3 * (level - tap), "tap_mv": 1e3 * tap,
            "top_mv": 1e3 * pklaw.sample(data["time"], data["v(xlr.rtop)"], 0.5e-9)}


def chain_deck(setup, title):
    return "\n".join([
        f"* {title}", setup.includes(), "vdd vdd 0 {vdd}", "xbias vbn_ctle vbn_pi vbn_pk vref vdd vdd 0 bias",
        f"vsrcp srcp srccm dc 0 ac {CHAIN_AC / 2}", f"vsrcn srcn srccm dc 0 ac {CHAIN_AC / 2} 180",
        f"vsrccm srccm 0 {{vdd-{pklaw.CTLE_DROP}}}",
        f"rsrcp srcp inp {{{pklaw.SOURCE_OHMS}*rscale}}", f"rsrcn srcn inn {{{pklaw.SOURCE_OHMS}*rscale}}",
        pklaw.clock_sources(False), pklaw.controls(0, 0, False, False), DETECTOR, load(),
        reference_lines(TOP_REFERENCE),
        f".ac lin 1 {CHAIN_FREQUENCY:.4g} {CHAIN_FREQUENCY:.4g}",
        ".control", "op",
        f"echo last_stage $&v({LAST_STAGE})",
        "echo reference_top $&v(xlf.ftop) $&v(rfp) $&v(rfn)",
        "echo follower_gate $&v(xd.vfollow) $&v(holdn)",
        "run",
        f"let chain_gain = mag(v({LAST_STAGE})) / mag(v(inp) - v(inn))",
        "print chain_gain", ".endc", ".end"])


def idle_deck(setup, title, rng, pol, gate):
    flops = "".join(f" v(xd.{flop})=0 v(xd.{flop}_m)=0" for flop in ("fa", "fb", "fc"))
    return "\n".join([
        f"* {title}", setup.includes(), "vdd vdd 0 {vdd}", "xbias vbn_ctle vbn_pi vbn_pk vref vdd vdd 0 bias",
        pklaw.pilot_sources("idle", 0.0, 1), pklaw.clock_sources(True), pklaw.controls(rng, pol, False),
        DETECTOR.replace("rfp rfn rfm", "vref vref vref"), load(),
        f"vgate xd.gp 0 {gate:.6f}", f".ic{flops}",
        ".control", "op", "echo idle_hold $&v(holdp) $&v(xd.gp)", ".endc", ".end"])


def idle_hold(setup, rng, pol, gate):
    """holdp at the operating point of an idle deck whose auto-zero node is held at the follower's gate.

    It is only the first guess of the baseline's solve. At tt it lay within 0.15 mV of the settled idle hold
    in each of five seeds, because at idle the hold's amplifier holds holdp at the auto-zero level plus its
    own offset, which is what the transient settles to as well.
    """
    name = f"idle_op_r{rng}_p{pol}"
    log = setup.ngspice(name, idle_deck(setup, f"{name} idle hold at the operating point", rng, pol, gate))
    found = re.search(r"^idle_hold[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", log, re.M)
    if not found:
        raise RuntimeError(f"{name}: the operating point printed no idle hold")
    hold, held = float(found[1]), float(found[2])
    if abs(held - gate) > 1e-6 or not math.isfinite(hold):
        raise RuntimeError(f"{name}: the auto-zero node sat at {held:.6f} V, not the gate's {gate:.6f} V")
    return hold


def chain(setup):
    """Small-signal gain of the chain to its last stage's output, range 0, that output's operating point, the
    reference string's top with the largest amplitude as a fraction of its table value, and the follower's
    gate and holdn at the operating point."""
    log = setup.ngspice("chain", chain_deck(setup, "chain gain and operating point"))
    stage = re.search(r"^last_stage[ \t]+(\S+)[ \t]*$", log, re.M)
    gain = re.search(r"^chain_gain[ \t]+=[ \t]+(\S+)[ \t]*$", log, re.M)
    top = re.search(r"^reference_top[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", log, re.M)
    gate = re.search(r"^follower_gate[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", log, re.M)
    if not stage or not gain or not top or not gate:
        raise RuntimeError("the chain run printed no gain, operating point, reference top or follower gate")
    amplitude = (float(top[2]) - float(top[3])) / ladder_table.REFERENCE_AMPLITUDES[TOP_REFERENCE]
    return {"gain": float(gain[1]), "stage_mv": 1e3 * float(stage[1]), "reference_top_mv": 1e3 * float(top[1]),
            "reference_scale": amplitude, "gate": float(gate[1]), "holdn": float(gate[2])}


# one die

def benign(log):
    """True when a log's only complaint is a singular matrix met while the operating point was searched for,
    and the search ended in a transient that ran to its end."""
    lines = log.splitlines()
    singular = [index for index, line in enumerate(lines) if "singular matrix" in line.lower()]
    solved = [index for index, line in enumerate(lines) if line.startswith("Initial Transient Solution")]
    if not singular or not solved or "No. of Data Rows" not in log or max(singular) > solved[0]:
        return False
    rest = "\n".join(line for line in lines if "singular matrix" not in line.lower())
    return not ngspice.FAILURES.search(rest)


@dataclass
class Setup(pklaw.Setup):
    """pklaw's runs with three changes. A reference reading takes the ladder's reference part in place of the
    whole ladder, which triples the run's CPU time and whose other strings the run does not use. A singular
    matrix met while the operating point is searched for is accepted when the search succeeds, because the
    reference flops' initial conditions make it common. Every operating point starts with source stepping."""

    accepted: int = 0
    retried: int = 0

    def ngspice(self, name, text):
        whole = re.compile(r"(?m)^xlad (?:0 ){12}rf0 rf1 rf2 rf3 vref rdp rdn thp thn rfp rfn rfm \S+ vdd 0 ladder$")
        text = whole.sub("xlf rf0 rf1 rf2 rf3 vref rfp rfn rfm vdd 0 ladder_reference", text)
        if re.search(r"(?m)^x\S*\s.*\sladder$", text):
            raise RuntimeError(f"{name}: the deck holds a ladder that the bench does not know")
        # plain Newton failed on the operating point of every kind of deck before source stepping found it
        title, _, rest = text.partition("\n")
        text = f"{title}\n.option noopiter\n{rest}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return super().ngspice(name, text)
        except RuntimeError as error:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
            # a stalled time step at ff is run again once at a smaller largest step, which moves the
            # Newton iteration off the point where it did not converge
            if "timestep too small" in str(error).lower() and (smaller := smaller_step(text)) is not None:
                self.cpu += spent
                self.retried += 1
                return super().ngspice(name, smaller)
            log = Path(self.folder, f"{name}.log")
            if "singular matrix" not in str(error) or not log.is_file() or not benign(log.read_text()):
                raise
            self.cpu += spent
            self.accepted += 1
            return log.read_text()


def smaller_step(text):
    """The deck with its transient's largest step cut to RETRY_STEP, or None where it is already that small."""
    found = re.search(r"(?m)^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", text)
    if not found or float(found[1]) <= RETRY_STEP:
        return None
    return text[:found.start()] + f".tran {RETRY_STEP:g} {found[2]}" + text[found.end():]


class Die:
    """Readings of one mismatch seed. A baseline's solve starts at the idle operating point, and every other
    settled hold is solved from runs that start just below the hold that the die's own readings so far, those of
    the first seed, the gains of earlier seeds, or else a guessed gain predict."""

    def __init__(self, setup, seed, pulses, hints, chain):
        self.setup, self.seed, self.pulses, self.hints, self.chain = setup, seed, pulses, hints, chain
        self.phase = float(np.random.default_rng([seed, 1]).uniform(0, pklaw.PERIOD))
        # the operating point's follower gate saves each first solve its gate run, since the solve corrects
        # the settled hold by any error in the gate, and its holdn was within 0.1 mV of that run's at tt
        self.gate, self.holdn = chain["gate"], chain["holdn"]
        self.comparator = self.taps = None
        self.baselines, self.references, self.readings = {}, {}, {}
        self.own = set()
        self.points = {}

    def expected(self, key, amplitude_mv, rng, group=None):
        if key in self.hints:
            return self.hints[key]
        if (line := self.line(group, amplitude_mv)) is not None:
            return line
        # a gain that an earlier wave's seed read comes before the first seed's, which read a small pilot
        if ("gain", rng) in self.hints and (("gain", rng) in self.own or ("seen", rng) not in self.hints):
            return self.hints[("gain", rng)] * amplitude_mv
        if ("seen", rng) in self.hints:
            return self.hints[("seen", rng)] * amplitude_mv
        if ("gain", 0) in self.hints:
            return self.hints[("gain", 0)] * RANGE_RATIO[rng] * amplitude_mv
        return (FIRST_GAIN if rng == 0 else GAIN_GUESS[rng]) * amplitude_mv

    def line(self, group, amplitude_mv):
        """Reading at the amplitude on the line through the die's two own readings of the group (range,
        polarity and pattern) nearest to it in amplitude, or None, because the hold's law bends too much
        for one gain to carry from a pilot to the references around it."""
        points = sorted(self.points.get(group, []), key=lambda point: abs(point[0] - amplitude_mv))
        if not points:
            return None
        first = points[0]
        second = next((point for point in points[1:] if point[0] != first[0]), None)
        if second is None:
            return None
        slope = (second[1] - first[1]) / (second[0] - first[0])
        reading = first[1] + slope * (amplitude_mv - first[0])
        return reading if slope > 0 and reading > 0 else None

    def learn(self, key, reading_mv, amplitude_mv, rng, group=None):
        self.hints[key] = reading_mv
        self.own.add(key)
        if amplitude_mv > 0 and reading_mv > 0:
            self.hints[("gain", rng)] = reading_mv / amplitude_mv
            self.own.add(("gain", rng))
            if group is not None:
                self.points.setdefault(group, []).append((amplitude_mv, reading_mv))

    def guessed(self, key, rng):
        return key not in self.own and ("gain", rng) not in self.own

    def settle(self, name, pattern, peak_mv, rng, pol, expected_mv=0.0, shape=None, rf=0, dbl=False, guessed=False,
               below=None):
        ref = rf > 0
        if below is None:
            below = max(BELOW, (GUESS_FRACTION if guessed else BELOW_FRACTION) * expected_mv / 1e3)
        base = self.baselines[(rng, pol)]["hold_mv"] if (rng, pol) in self.baselines else 0.0
        start = self.holdn + (base + expected_mv) / 1e3 - below
        kind = "reference" if ref else "idle" if pattern == "idle" else "pilot"
        slope = self.hints.get(("slope", kind), SLOPE_GUESS)
        options = {"amplitude": ladder_table.REFERENCE_AMPLITUDES[rf]} if ref else {}
        result = pklaw.solve(self.setup, name, "idle" if ref else pattern, peak_mv / 1e3, rng, pol, ref,
                             load(ref), start=start, gate=self.gate, skip=0, width=SETTLE_WIDTH,
                             shape=None if shape is None else self.pulses[shape], dbl=dbl,
                             searcher=lambda measure, first: newton(measure, first, slope),
                             settled=lambda samples: settled_hold(samples, slope), **options)
        if abs(result["drift_mv"]) > 1e3 * pklaw.DRIFT_TOLERANCE and pklaw.bracket(result["samples"]) > SETTLE_WIDTH:
            raise RuntimeError(f"{name}: the hold did not settle in {result['runs']} runs: " + ", ".join(
                f"{1e3 * hold:.1f} mV drifts {1e3 * change:+.2f} mV" for hold, change in result["samples"]))
        if (measured := slope_of(result["samples"])) is not None:
            self.hints[("slope", kind)] = min(max(measured, SLOPE_GUESS / 4), 4 * SLOPE_GUESS)
        if self.comparator is None:
            self.comparator = comparator(self.setup, (result["holdp_mv"] + result["holdn_mv"]) / 2e3)
            top = self.comparator["top_mv"] / 1e3
            self.taps = [tap * top / ladder_table.REFERENCE_VOLTAGE for tap in ladder_table.reading_taps()]
        return result | {"codes": self.convert(name, result)}

    def convert(self, name, result):
        """Four conversions of the settled hold, from the last run shifted to the zero-drift hold."""
        data = waves.read_wrdata(self.setup.folder / f"{name}_h{result['runs']}.txt",
                                 ["time", "v(holdp)", "v(holdn)"])
        time = data["time"]
        shift = result["holdp_mv"] / 1e3 - result["samples"][-1][0]
        difference = data["v(holdp)"] - data["v(holdn)"] + shift
        start = time[-1] - pklaw.UI - pklaw.PERIOD
        hold_at = periodic_hold(time, difference, start, self.phase)
        return conversions(hold_at, self.taps, self.comparator["offset_mv"] / 1e3)

    def baseline(self, rng, pol):
        if (rng, pol) not in self.baselines:
            expected = 1e3 * (idle_hold(self.setup, rng, pol, self.gate) - self.holdn)
            # the operating point lies so near the settled hold that the solve starts on it
            result = self.settle(f"idle_r{rng}_p{pol}", "idle", 0.0, rng, pol, expected, below=0.0)
            self.baselines[(rng, pol)] = result
            # training fails on such a baseline, so the die stops here rather than read pilots it cannot decode
            if {0, TOP_CODE} & set(result["codes"]):
                raise decode.BaselineFailure(f"baseline conversions {result['codes']} reach the bottom or top code")
        return self.baselines[(rng, pol)]

    def reference(self, code, rng, pol, pattern):
        points = self.references.setdefault((rng, pol, pattern), {})
        if code not in points:
            base = self.baseline(rng, pol)
            amplitude = decode.reference_amplitude(code)
            key = ("reference", code, rng, pol, pattern)
            result = self.settle(f"ref{code}_r{rng}_p{pol}_{pattern}", pattern, 0.0, rng, pol,
                                 self.expected(key, amplitude, rng, (rng, pol, pattern)), rf=code,
                                 dbl=pattern == "pilot_d", guessed=self.guessed(key, rng))
            points[code] = decode.difference(result["codes"], base["codes"], self.taps)
            self.learn(key, result["hold_mv"] - base["hold_mv"], amplitude, rng, (rng, pol, pattern))
        return points[code]

    def pilot(self, shape, pattern, peak, rng, pol):
        base = self.baseline(rng, pol)
        key = (shape, pattern, peak, rng, pol)
        result = self.settle(f"{pattern}_{shape}_{peak:g}_r{rng}_p{pol}", pattern,
                             drive_peak(pattern, self.pulses[shape], peak, pol), rng, pol,
                             self.expected(key, peak, rng, (rng, pol, pattern)), shape=shape,
                             guessed=self.guessed(key, rng))
        self.learn(key, result["hold_mv"] - base["hold_mv"], peak, rng, (rng, pol, pattern))
        return result

    def start_range(self, peak):
        """Lowest range whose guessed reading of the next amplitude above the peak stays on the hold's
        unsaturated part, where the logic's first reading that the decode accepts would land."""
        for rng in decode.RANGES:
            if self.hints.get(("gain", rng), GAIN_GUESS[rng]) * peak * ladder_table.REFERENCE_RATIO < HOLD_TOP_MV:
                return rng
        return decode.RANGES[-1]

    def decode(self, codes, rng, pol, pattern, peak):
        base = self.baseline(rng, pol)["codes"]
        reading = decode.difference(codes, base, self.taps)
        points = self.references.setdefault((rng, pol, pattern), {})
        if reading is not None and reading > 0:
            while (code := next_reference(points, reading, first_amplitude_code(peak))) is not None:
                self.reference(code, rng, pol, pattern)
        elif reading is not None and not points:
            self.reference(first_amplitude_code(peak), rng, pol, pattern)
        tables = {(rng, pol, pattern): table(points)} if points else {}
        return decode.decode(codes, base, rng, pol, pattern, tables, self.taps)

    def read(self, peak, pattern, pol, shapes=SHAPES):
        """Both shapes read in one range, moved together to the next range as the decode asks. Each shape is
        decoded before the next is read, so that a range that the first leaves costs no more runs."""
        rng = self.start_range(peak)
        while True:
            found, decoded = {}, {}
            try:
                for shape in shapes:
                    found[shape] = self.pilot(shape, pattern, peak, rng, pol)
                    decoded[shape] = self.decode(found[shape]["codes"], rng, pol, pattern, peak)
            except decode.ReadAgain as again:
                rng = again.next_range
                continue
            base = self.baseline(rng, pol)["codes"]
            for shape, result in found.items():
                self.readings[(shape, pattern, peak, pol)] = {
                    "range": rng, "decoded_mv": decoded[shape], "codes": result["codes"],
                    "reading_mv": decode.difference(result["codes"], base, self.taps)}
            return


def seed_run(setup, seed, pulses, hints, full):
    die = Die(setup, seed, pulses, hints, chain(setup))
    for peak, pattern, pol in scope(seed, full):
        die.read(peak, pattern, pol)
    return die


# the run

def pulse_shapes(header, netlist, folder, corner, vdd):
    """The long channel's and the short trace's equalised pulses at the ctle output, 1 ps apart, with zero
    transmitter taps, as pkshape.pulses makes them but through this run's own header and netlist, so that
    a run with doubled wire load has it in its pulses too."""
    bench = characterise.Bench(Path(header), Path(netlist), Path(folder), corner, vdd)
    shapes = {}
    for shape, channel in pkshape.CHANNELS.items():
        time, response = characterise.pulse(bench, channel, stop=PULSE_STOPS[shape], step=PULSE_STEP)
        shapes[shape] = characterise.resample(time, response)
        characterise.check_pulse(shapes[shape], name=channel)
    return shapes


def seed_waves(seeds):
    return [seeds[:1]] + [seeds[start:start + WAVE] for start in range(1, len(seeds), WAVE)]


def shared_hints(hints, dies, first):
    """Hints for the next wave. The first seed's pass whole, and a later die adds only its gain in each range
    that it read, as ("seen", range), which start_range does not use, so no seed starts in another range than
    it would from the first seed's hints alone."""
    if first:
        return dict(dies[0].hints) if dies else {}
    merged = dict(hints)
    for die in dies:
        merged |= {("seen", key[1]): die.hints[key] for key in die.own if key[0] == "gain"}
    return merged


def seed_job(job):
    """One seed in a folder of its own, with its failure as text so that it crosses between processes."""
    header, text, folder, corner, vdd, seed, pulses, hints, full = job
    seeded = folder / f"seed{seed}"
    seeded.mkdir(parents=True, exist_ok=True)
    (seeded / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    (seeded / "cells.spice").write_text(seeded_cells(text, seed)[0])
    setup = Setup(Path(header), seeded / "cells.spice", seeded, corner, vdd)
    try:
        result = seed_run(setup, seed, pulses, hints, full)
    except (RuntimeError, ValueError, OSError, decode.AboveRange) as error:
        result = f"{type(error).__name__}: {error}"
    return seed, result, setup.cpu, setup.accepted, setup.retried


def run(header, netlist, folder, corner, vdd, seeds=SEEDS, full=False, parallel=PARALLEL):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(netlist).read_text()
    pulses = pulse_shapes(header, netlist, folder / "shapes", corner, vdd)
    jobs = lambda chosen, hints: [(header, text, folder, corner, vdd, seed, pulses, dict(hints), full)
                                  for seed in chosen]

    # the first seed runs alone and the others in waves of WAVE, each wave starting its solves from the first
    # seed's readings and the gains of the seeds before it; the waves are fixed, so the figures do not depend on
    # parallel, and each seed of a wave runs in a process of its own, so that its CPU time is its own
    outcomes, hints = [], {}
    for index, wave in enumerate(seed_waves(seeds)):
        if parallel > 1 and len(wave) > 1:
            with ProcessPoolExecutor(min(parallel, len(wave))) as pool:
                done = list(pool.map(seed_job, jobs(wave, hints)))
        else:
            done = [seed_job(job) for job in jobs(wave, hints)]
        outcomes += done
        hints = shared_hints(hints, [result for _, result, *_ in done if isinstance(result, Die)], index == 0)
    failures = {seed: result for seed, result, *_ in outcomes if isinstance(result, str)}
    dies = {seed: result for seed, result, *_ in outcomes if not isinstance(result, str)}
    for seed, message in failures.items():
        print(f"seed {seed} failed: {message}", file=sys.stderr)
    figures = figures_of(dies) if dies else {}
    for seed, _, cpu, accepted, retried in outcomes:
        figures[f"s{seed}_cpu_seconds"] = cpu
        figures[f"s{seed}_singular_op_runs"] = accepted
        figures[f"s{seed}_timestep_retries"] = retried
    figures["failed_seeds"] = len(failures)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
    return figures, failures


def standalone(corner, folder):
    setup = pklaw.standalone(corner, folder, LEAVES)
    return setup.header, setup.netlist, setup.vdd


def cores():
    threads = os.environ.get("OMP_NUM_THREADS")
    available = int(threads) if threads and threads.isdigit() else len(os.sched_getaffinity(0))
    return max(1, min(PARALLEL, available))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laokeen.pkbench")
    parser.add_argument("--corner", default="tt", help="a corner, or several separated by commas")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, help="seeds 1 to this many, each reading the whole scope")
    parser.add_argument("--record", type=Path, help="markdown record of the run")
    parser.add_argument("--parallel", type=int, default=cores(), help="seeds run at once")
    parser.add_argument("--quick", action="store_true", help="seeds 1 to 5 sharing the scope, as CI runs it")
    args = parser.parse_args(argv)
    if args.quick and args.seeds:
        parser.error("--quick runs seeds 1 to 5 and takes no --seeds")
    full = not args.quick
    seeds = tuple(range(1, args.seeds + 1)) if args.seeds else SEEDS
    given = corners.from_signoff()
    if given:
        header, netlist, folder, corner, vdd = given
        settings = {corner: (header, netlist, folder, vdd)}
    else:
        settings = {}
        for corner in args.corner.split(","):
            folder = (args.folder or ROOT / "build" / "pkbench") / corner
            header, netlist, vdd = standalone(corner, folder)
            settings[corner] = (header, netlist, folder, vdd)

    runs = {}
    for corner, (header, netlist, folder, vdd) in settings.items():
        figures, failures = run(header, netlist, folder, corner, vdd, seeds, full, args.parallel)
        figures["full_scope"] = int(full)
        prefix = f"{corner}_" if len(settings) > 1 else ""
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
        runs[corner] = (figures, failures)
    if args.record:
        command = " ".join(["python -m laokeen.pkbench", *(argv if argv is not None else sys.argv[1:])])
        args.record.write_text(record(runs, seeds, command))
    if any(failures or "error_pct" not in figures for figures, failures in runs.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
