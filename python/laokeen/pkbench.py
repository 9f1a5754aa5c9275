"""Detector bench: pilots P and D read through the detector with mismatch, the four slicers clocked on its input."""

import argparse
import bisect
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from laokeen import corners, ladder_table, pklaw, waves
from laokeen import law_decode as decode

ROOT = Path(__file__).resolve().parents[2]
SEEDS = (1, 2, 3, 4, 5)
PEAKS_MV = (20, 30, 60, 125)
PATTERNS = ("pilot_p", "pilot_d")
POLARITIES = (0, 1)
# the smallest pilot in one polarity fits CI's time, where the law is flattest and P and D differ most
QUICK_PEAKS_MV = (20,)
QUICK_POLARITIES = (0,)
SIGMA_ONE_FIN = 15e-3
MISMATCH_CELLS = ("pkdet", "cmp")
LADDER_BUFFER_NETS = {"rb_tail", "rb_out", "rb_mirror"}
LEAVES = ["pkdet", "cmp", "ladder", "slicer", "bias"]
SOLVE_RUNS = 6
PERIODS_PER_TAU = 15
BELOW = 4e-3
PARALLEL = 2
SAR_STEP = 1e-9
SAR_BITS = 6
SAR_CLOCK_DELAY = 0.55e-9
SAR_SAMPLE = 0.95e-9
CODE_EDGE = 20e-12
SAR_RUNS = 6
SLICER_LOAD = "\n".join(
    [f"xs{k} inp inn srccm srccm {clock} d{k} d{k}b vdd 0 slicer"
     for k, clock in enumerate(("ck", "ckb", "ck", "ckb"), start=1)]
    + [f"cd{k}{side} d{k}{side} 0 {{1f*cscale}}" for k in range(1, 5) for side in ("", "b")])


# mismatch

def parameter(line, name, default=None):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)", line)
    if not found:
        if default is None:
            raise ValueError(f"device line has no {name}: {line}")
        return default
    return float(found[1])


def mismatch(text, seed, cells=MISMATCH_CELLS, buffer_nets=LADDER_BUFFER_NETS):
    """Netlist with delvtrand on every device of the cells named and of the ladder's vref buffer.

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


# reading

def code_of(reading, taps):
    """Code that successive approximation finds: the highest tap at or below the reading, 0 below the string."""
    if not math.isfinite(reading):
        raise ValueError(f"reading {reading!r} is not finite")
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise ValueError("taps do not rise with the code")
    return max(bisect.bisect_right(taps, reading) - 1, 0)


def start_range(peak_mv, pol, table):
    """Lowest range whose tt law reaches the peak, where the logic's top-code rule would land."""
    for rng in decode.RANGES:
        if peak_mv <= table.LAW[(rng, pol)][-1][0]:
            return rng
    return decode.RANGES[-1]


def predicted_reading(peak_mv, rng, pol, table):
    law = table.LAW[(rng, pol)]
    peaks = [peak for peak, _ in law]
    readings = [reading for _, reading in law]
    return float(np.interp(peak_mv, peaks, readings))


def worst(errors):
    """Largest magnitude in a mapping of errors, with its key."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    key = max(errors, key=lambda each: abs(errors[each]))
    if not math.isfinite(errors[key]):
        raise ValueError(f"error {key} is not finite")
    return key, abs(errors[key])


class Seed:
    """Readings of one die. Each settled hold is solved from two runs, below and above the hold that the
    hints (readings of an earlier seed or the other polarity) or else the tt law predict."""

    def __init__(self, setup, seed, table, taps, hints):
        self.setup, self.seed, self.table, self.taps, self.hints = setup, seed, table, taps, hints
        self.baselines, self.references, self.gate, self.holdn = {}, {}, None, None

    def hint(self, key, fallback):
        for pol in (key[-1], 0):
            if key[:-1] + (pol,) in self.hints:
                return self.hints[key[:-1] + (pol,)]
        return fallback

    def settle(self, name, pattern, peak_mv, rng, pol, ref=False, start=None):
        result = pklaw.solve(self.setup, name, pattern, peak_mv / 1e3, rng, pol, ref, SLICER_LOAD, start=start,
                             gate=self.gate, skip=0, runs=SOLVE_RUNS, periods_per_tau=PERIODS_PER_TAU,
                             second=None if start is None else 2 * BELOW, width=2 * BELOW + 1e-4)
        if self.gate is None:
            self.gate, self.holdn = result["gate"], result["holdn_mv"] / 1e3
        return result

    def baseline(self, rng, pol):
        if (rng, pol) not in self.baselines:
            start = None if self.holdn is None else self.holdn + self.hint(("idle", rng, pol), 0.0) / 1e3 - BELOW
            result = self.settle(f"idle_r{rng}_p{pol}", "idle", 0.0, rng, pol, start=start)
            self.hints[("idle", rng, pol)] = result["hold_mv"]
            code = code_of(result["hold_mv"] / 1e3, self.taps(result))
            self.baselines[(rng, pol)] = result | {"code": code}
        return self.baselines[(rng, pol)]

    def reference(self, rng, pol):
        if (rng, pol) not in self.references:
            base = self.baseline(rng, pol)
            expected = self.hint(("reference", rng, pol), self.table.REFERENCE[(rng, pol)])
            start = self.holdn + (base["hold_mv"] + expected) / 1e3 - BELOW
            result = self.settle(f"ref_r{rng}_p{pol}", "idle", 0.0, rng, pol, ref=True, start=start)
            self.hints[("reference", rng, pol)] = result["hold_mv"] - base["hold_mv"]
            code = code_of(result["hold_mv"] / 1e3, self.taps(result))
            reading = 1e3 * (decode.code_centre(code) - decode.code_centre(base["code"]))
            refused = not decode.reference_scale(reading, pol, self.table)[1]
            self.references[(rng, pol)] = result | {"code": code, "reading_mv": reading, "refused": int(refused)}
        return self.references[(rng, pol)]

    def read(self, pattern, peak_mv, rng, pol):
        base = self.baseline(rng, pol)
        expected = self.hint((pattern, peak_mv, rng, pol), predicted_reading(peak_mv, rng, pol, self.table))
        start = self.holdn + (base["hold_mv"] + expected) / 1e3 - BELOW
        result = self.settle(f"{pattern}_{peak_mv:g}_r{rng}_p{pol}", pattern, peak_mv, rng, pol, start=start)
        self.hints[(pattern, peak_mv, rng, pol)] = result["hold_mv"] - base["hold_mv"]
        return result | {"code": code_of(result["hold_mv"] / 1e3, self.taps(result))}


# successive approximation on the transistors

def sar_path(reading, taps, forced=()):
    """Trial codes and decisions of a six-step successive approximation, with the first decisions forced."""
    code, trials, decisions = 0, [], []
    for step in range(SAR_BITS):
        trial = code | (1 << (SAR_BITS - 1 - step))
        decision = forced[step] if step < len(forced) else int(reading >= taps[trial])
        trials.append(trial)
        decisions.append(decision)
        if decision:
            code = trial
    return trials, decisions, code


def bit_source(name, node, levels, vdd):
    points = ["0 0"]
    for step, level in enumerate(levels):
        at = step * SAR_STEP + 0.1e-9
        previous = levels[step - 1] if step else 0
        points += [f"{at:.4g} {previous * vdd:.4g}", f"{at + CODE_EDGE:.4g} {level * vdd:.4g}"]
    return [f"v{name} {name}r 0 pwl({' '.join(points)})", f"r{name} {name}r {node} 50"]


def sar_deck(setup, name, pattern, peak_mv, rng, pol, hold, gate, trials):
    ladder = [f"xlad {' '.join(f'rd{bit}' for bit in range(SAR_BITS))} {' '.join(['0'] * SAR_BITS)} vref rdp rdn "
              "thp thn srccm vdd 0 ladder"]
    for bit in range(SAR_BITS):
        ladder += bit_source(f"rd{bit}", f"rd{bit}", [(trial >> bit) & 1 for trial in trials], setup.vdd)
    ladder += [f"vclk1 clk1r 0 pulse(0 {{vdd}} {SAR_CLOCK_DELAY:.4g} 20p 20p {0.4e-9 - 20e-12:.4g} {SAR_STEP:.4g})",
               "rclk1 clk1r clk1 50",
               "xcmp holdp holdn rdp rdn clk1 q qb vdd 0 cmp",
               "cq q 0 {1f*cscale}", "cqb qb 0 {1f*cscale}"]
    text = pklaw.deck(setup, f"{name} sar {pattern} {peak_mv:g} mV range {rng} pol {pol}", pattern, peak_mv / 1e3,
                      rng, pol, hold, gate, 4, False, SLICER_LOAD + "\n" + "\n".join(ladder))
    text = text.replace(" ".join(pklaw.PROBES), " ".join([*pklaw.PROBES, "v(q)", "v(rdp)", "v(rdn)"]))
    return text


def sar(setup, name, pattern, peak_mv, rng, pol, result, taps):
    """Code that the comparator and ladder find at 1 GHz from the settled hold.

    Each run replays the decisions found so far and predicted ones after them. The prediction uses the
    reading as the comparator sees it, offset included, bounded by every decision seen so far. A run is
    repeated from the first decision where the transistors disagree, so a code needs one run when they
    agree.
    """
    low, high = -math.inf, math.inf
    estimate = result["hold_mv"] / 1e3
    forced = []
    for attempt in range(SAR_RUNS):
        trials, expected, _ = sar_path(estimate, taps, forced)
        setup.ngspice(f"{name}_sar{attempt}", sar_deck(setup, f"{name}_sar{attempt}", pattern, peak_mv, rng, pol,
                                                      result["holdp_mv"] / 1e3, result["gate"], trials))
        data = waves.read_wrdata(setup.folder / f"{name}_sar{attempt}.txt", ["time", "v(q)"])
        found = [int(pklaw.sample(data["time"], data["v(q)"], step * SAR_STEP + SAR_SAMPLE) > setup.vdd / 2)
                 for step in range(SAR_BITS)]
        wrong = [step for step in range(SAR_BITS) if found[step] != expected[step]]
        if not wrong:
            return sar_path(estimate, taps, found)[2], attempt + 1
        forced = found[:wrong[0] + 1]
        for trial, decision in zip(trials, found):
            if decision:
                low = max(low, taps[trial])
            else:
                high = min(high, taps[trial])
        if math.isfinite(low) and math.isfinite(high):
            estimate = (low + high) / 2
        elif math.isfinite(low):
            estimate = low + 1e-6
        elif math.isfinite(high):
            estimate = high - 1e-6
    raise RuntimeError(f"{name}: the transistor decisions did not settle in {SAR_RUNS} runs")


def seed_run(setup, seed, table, hints, check_sar=False, peaks=PEAKS_MV, polarities=POLARITIES):
    """Every pilot reading of one mismatch seed, decoded as the logic would, and one reading by the SAR."""
    taps_tt = ladder_table.reading_taps()
    # the string hangs from the buffered vref, so its taps follow vref at this corner
    taps = lambda result: [tap * result["vref_mv"] / 1e3 / ladder_table.REFERENCE_VOLTAGE for tap in taps_tt]
    die = Seed(setup, seed, table, taps, hints)
    top = ladder_table.CODES - 1
    readings = {}
    for pol in polarities:
        for peak in peaks:
            rng = start_range(peak, pol, table)
            while True:
                found = {pattern: die.read(pattern, peak, rng, pol) for pattern in PATTERNS}
                if max(result["code"] for result in found.values()) < top or rng == decode.RANGES[-1]:
                    break
                # a top code is read again one range lower, and both readings of a difference move with it
                rng += 1
            reference = die.reference(table.REFERENCE_RANGE, pol)["reading_mv"]
            base = die.baseline(rng, pol)["code"]
            for pattern, result in found.items():
                try:
                    decoded = decode.decode(result["code"], base, rng, pol, reference, table=table)
                except decode.OverRange:
                    decoded = math.inf
                readings[(pattern, peak, pol)] = result | {"range": rng, "decoded_mv": decoded}
    die.sar = {}
    if check_sar:
        pilot = readings[("pilot_p", peaks[0], 0)]
        rng = pilot["range"]
        base = die.baseline(rng, 0)
        for label, pattern, peak, result in (("baseline", "idle", 0.0, base), ("pilot", "pilot_p", peaks[0], pilot)):
            code, runs = sar(setup, f"sar_{label}", pattern, peak, rng, 0, result, taps(result))
            die.sar[label] = {"code": code, "predicted": result["code"], "runs": runs}
        decoded = decode.decode(die.sar["pilot"]["code"], die.sar["baseline"]["code"], rng, 0,
                                die.reference(table.REFERENCE_RANGE, 0)["reading_mv"], table=table)
        die.sar["error_pct"] = 100 * (decoded - peaks[0]) / peaks[0]
    return die, readings


def figures_of(results):
    """Printed figures from the readings of every seed: errors, baselines, references and P against D."""
    figures, errors, differences = {}, {}, {}
    for seed, (die, readings) in results.items():
        seed_errors = {}
        for (pattern, peak, pol), reading in readings.items():
            error = 100 * (reading["decoded_mv"] - peak) / peak
            seed_errors[(pattern, peak, pol)] = error
            figures[f"s{seed}_{pattern}_{peak}mv_pol{pol}_error_pct"] = error
            figures[f"s{seed}_{pattern}_{peak}mv_pol{pol}_code"] = reading["code"]
        for peak, pol in sorted({(peak, pol) for _, peak, pol in readings}):
            p, d = readings[("pilot_p", peak, pol)], readings[("pilot_d", peak, pol)]
            differences[(seed, peak, pol)] = 100 * (p["decoded_mv"] - d["decoded_mv"]) / peak
        for (rng, pol), base in sorted(die.baselines.items()):
            figures[f"s{seed}_baseline_r{rng}_pol{pol}_mv"] = base["hold_mv"]
            figures[f"s{seed}_baseline_r{rng}_pol{pol}_code"] = base["code"]
        for (rng, pol), reference in sorted(die.references.items()):
            figures[f"s{seed}_reference_r{rng}_pol{pol}_mv"] = reference["reading_mv"]
            figures[f"s{seed}_reference_r{rng}_pol{pol}_refused"] = reference["refused"]
        for label in ("baseline", "pilot"):
            if label in die.sar:
                figures[f"sar_{label}_code"] = die.sar[label]["code"]
                figures[f"sar_{label}_predicted_code"] = die.sar[label]["predicted"]
        if "error_pct" in die.sar:
            figures["sar_pilot_20mv_error_pct"] = die.sar["error_pct"]
        figures[f"s{seed}_error_pct"] = worst(seed_errors)[1]
        errors |= {(seed, *key): value for key, value in seed_errors.items()}
    figures["error_pct"] = worst(errors)[1]
    figures["pd_difference_pct"] = worst(differences)[1]
    return figures


def record(figures, corner, seeds, arguments, peaks=PEAKS_MV):
    """Markdown record of a sweep: the worst error, then each seed's worst error and baselines."""
    command = " ".join(["python -m laokeen.pkbench", *arguments])
    lines = [f"# Detector sweep at {corner}", "",
             f"Generated by `make pkdet-sweep` ({command}). Do not edit.", "",
             f"Every figure comes from the schematic. {len(seeds)} mismatch seeds ({seeds[0]} to {seeds[-1]}) were "
             f"read with pilots P and D at {', '.join(str(peak) for peak in peaks)} mV peak in both polarities.", "",
             "| Figure | Value |", "|---|---|",
             f"| Worst reading error (%) | {figures['error_pct']:.2f} |",
             f"| Worst difference of P and D at equal peaks (% of peak) | {figures['pd_difference_pct']:.2f} |",
             f"| CPU time (s) | {figures['cpu_seconds']:.0f} |", "",
             "| Seed | Worst error (%) | Baseline, range 0, pol 0 (mV) | Baseline, range 0, pol 1 (mV) |",
             "|---|---|---|---|"]
    for seed in seeds:
        lines.append(f"| {seed} | {figures[f's{seed}_error_pct']:.2f} "
                     f"| {figures.get(f's{seed}_baseline_r0_pol0_mv', math.nan):.2f} "
                     f"| {figures.get(f's{seed}_baseline_r0_pol1_mv', math.nan):.2f} |")
    return "\n".join(lines) + "\n"


def run(header, netlist, folder, corner, vdd, seeds=SEEDS, table=None, full=True):
    if table is None:
        from laokeen import pkdet_table as table
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(netlist).read_text()

    hints = {}

    def one(seed):
        seeded = folder / f"seed{seed}"
        seeded.mkdir(parents=True, exist_ok=True)
        (seeded / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        cells, _ = mismatch(text, seed)
        (seeded / "cells.spice").write_text(cells)
        setup = pklaw.Setup(Path(header), seeded / "cells.spice", seeded, corner, vdd)
        try:
            scope = {} if full else {"peaks": QUICK_PEAKS_MV, "polarities": QUICK_POLARITIES}
            return seed, seed_run(setup, seed, table, dict(hints) if seed != seeds[0] else hints,
                                  check_sar=full and seed == seeds[0], **scope)
        except (RuntimeError, ValueError) as error:
            return seed, error

    # the first seed runs alone, and its readings start the solves of the others
    results = dict([one(seeds[0])])
    with ThreadPoolExecutor(PARALLEL) as pool:
        results |= dict(pool.map(one, seeds[1:]))
    failed = {seed: error for seed, error in results.items() if isinstance(error, Exception)}
    for seed, error in failed.items():
        print(f"seed {seed} failed: {error}", file=sys.stderr)
    if len(failed) == len(results):
        raise RuntimeError(f"every seed failed, so no reading error can be given ({len(failed)} seeds)")
    figures = figures_of({seed: result for seed, result in results.items() if seed not in failed})
    if failed:
        figures["failed_seeds"] = len(failed)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
    return figures


def standalone(corner, folder):
    setup = pklaw.standalone(corner, folder, LEAVES)
    return setup.header, setup.netlist, setup.vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laokeen.pkbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, help="seeds 1 to this many instead of the bench's five")
    parser.add_argument("--record", type=Path, help="markdown record of the run")
    parser.add_argument("--quick", action="store_true",
                        help="20 mV pilots in one polarity and no transistor SAR read, as CI runs it")
    args = parser.parse_args(argv)
    given = corners.from_signoff()
    if given:
        header, netlist, folder, corner, vdd = given
    else:
        corner = args.corner
        folder = args.folder or ROOT / "build" / "pkbench" / corner
        header, netlist, vdd = standalone(corner, folder)
    seeds = tuple(range(1, args.seeds + 1)) if args.seeds else SEEDS
    quick = args.quick or os.environ.get("PKDET_SCOPE") == "quick"
    figures = run(header, netlist, folder, corner, vdd, seeds, full=not quick)
    figures["full_scope"] = 0 if quick else 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures.get("failed_seeds"):
        return 1
    if args.record:
        args.record.write_text(record(figures, corner, seeds, argv if argv is not None else sys.argv[1:]))


if __name__ == "__main__":
    sys.exit(main())
