"""Shape sensitivity of the detector: pilots built from the channels' equalised pulses against the reference."""

import argparse
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from laokeen import characterise, corners, ladder_table, pklaw

ROOT = Path(__file__).resolve().parents[2]
CHANNELS = {"long": "ch_long", "short": "ch_short"}
REFERENCE_CODES = (3, 5, 6, 7, 9, 10, 11)
PILOT_D_CODES = (5, 9)
RANGE_TOPS_MV = (50.0, 125.0)
BAND_HZ = (0.5e9, 12e9)
SPREAD_LIMIT_PCT = 2.0
FLATNESS_LIMIT_PCT = 10.0
BELOW = 4e-3
SOLVE_RUNS = 8
PARALLEL = 3
# reading over peak of the first point of each range, a guess that only sets where its solve starts
HINT_RATIO = {0: 1.5, 1: 0.6, 2: 0.22}
COMMAND = "make pkdet-shape"


# measurements

def spread_pct(values):
    """(max - min) / mean of the readings of one point, in %."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs at least two readings")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a reading is not finite: {values}")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ValueError(f"the readings' mean {mean:g} is not above zero")
    return 100 * (max(values) - min(values)) / mean


def worst(figures):
    """Key and value of the largest figure of a mapping."""
    if not figures:
        raise ValueError("no figures to take the worst of")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"figure {key} is not finite")
    key = max(figures, key=lambda each: figures[each])
    return key, figures[key]


def flatness_pct(frequencies, gains, band=BAND_HZ):
    """Largest deviation of the gain from its mean over the band, in % of that mean."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape:
        raise ValueError("frequencies and gains must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise ValueError("the ac response holds NaN or infinite values")
    if frequencies.min() > band[0] or frequencies.max() < band[1]:
        raise ValueError(f"the ac run does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    inside = gains[(frequencies >= band[0]) & (frequencies <= band[1])]
    if inside.size < 5:
        raise ValueError("fewer than five ac points lie in the band")
    mean = float(np.mean(inside))
    if mean <= 0:
        raise ValueError("the chain has no gain in the band")
    return float(100 * np.max(np.abs(inside / mean - 1)))


def range_of(amplitude_mv, tops=RANGE_TOPS_MV):
    """The range whose reading covers a peak: 0 up to the first top, 1 up to the second, else 2."""
    if not amplitude_mv > 0:
        raise ValueError(f"peak {amplitude_mv!r} mV is not positive")
    for rng, top in enumerate(tops):
        if amplitude_mv <= top:
            return rng
    return len(tops)


def pilot_d_scale(pulse):
    """Largest differential peak of a shaped pilot D over its positive one, which polarity 0 reads."""
    wave = pklaw.periodic("pilot_d", pulse)
    return float(np.max(np.abs(wave)) / np.max(wave))


# simulations

def pulses(corner, folder):
    """Equalised pulse responses at the CTLE output, 1 ps apart, from the front end with zero transmitter taps."""
    header, netlist, vdd = corners.standalone(corner, folder, characterise.LEAVES)
    bench = characterise.Bench(header, netlist, Path(folder), corner, vdd)
    shapes = {}
    for shape, channel in CHANNELS.items():
        time, response = characterise.pulse(bench, channel)
        shapes[shape] = characterise.resample(time, response)
        characterise.check_pulse(shapes[shape], name=channel)
    return shapes, sum(bench.cpu.values())


def chain_ac(setup, rng):
    """Gain from the detector's input pins to the chain's output node, range rng, polarity 0."""
    name = f"chain_ac_r{rng}"
    text = "\n".join([
        f"* detector chain ac response, range {rng}",
        setup.includes(),
        "vdd vdd 0 {vdd}",
        "xbias vbn_ctle vbn_pi vbn_pk vref vdd vdd 0 bias",
        f"vsrccm srccm 0 {{vdd-{pklaw.CTLE_DROP}}}",
        "vsrcp srcp srccm dc 0 ac 0.5",
        "vsrcn srcn srccm dc 0 ac -0.5",
        f"rsrcp srcp inp {{{pklaw.SOURCE_OHMS}*rscale}}",
        f"rsrcn srcn inn {{{pklaw.SOURCE_OHMS}*rscale}}",
        pklaw.clock_sources(False),
        pklaw.controls(rng, 0, False),
        "xd inp inn ref dbl pol rng0 rng1 rst en vbn_pk ck ckb refck vref vref vref holdp holdn vdd 0 pkdet",
        ".ac dec 40 100meg 20g",
        ".control", "set wr_singlescale", "run",
        "let gain = mag(v(xd.out)/(v(inp)-v(inn)))",
        f"wrdata {name}.txt gain", ".endc", ".end"])
    setup.ngspice(name, text)
    data = np.loadtxt(setup.folder / f"{name}.txt", ndmin=2)
    if data.shape[1] < 2:
        raise RuntimeError(f"{name}: no ac data")
    return data[:, 0], data[:, 1]


class Corner:
    """Settled readings at one corner, each a zero-drift solve above the idle hold of its range."""

    def __init__(self, setup, shapes):
        self.setup, self.shapes = setup, shapes
        self.idle, self.gate = {}, None

    def baseline(self, rng):
        if rng not in self.idle:
            known = [result["holdp_mv"] / 1e3 - BELOW for result in self.idle.values()]
            result = pklaw.solve(self.setup, f"idle_r{rng}", "idle", 0.0, rng, 0, skip=0, gate=self.gate,
                                 start=known[0] if known else None, second=2 * BELOW if known else None)
            self.gate = result["gate"]
            self.idle[rng] = result
        return self.idle[rng]

    def settle(self, name, pattern, peak, rng, hint_mv, **options):
        base = self.baseline(rng)
        start = (base["holdp_mv"] + hint_mv) / 1e3 - BELOW
        result = pklaw.solve(self.setup, name, pattern, peak, rng, 0, start=start, gate=self.gate, skip=0,
                             runs=SOLVE_RUNS, second=2 * BELOW, width=2 * BELOW + 1e-4, **options)
        return result | {"reading_mv": result["hold_mv"] - base["hold_mv"]}

    def point(self, code, hint_mv, dbl=False):
        """The reference at a code, then the pilots scaled to the amplitude that the ladder gave it."""
        amplitude = ladder_table.REFERENCE_AMPLITUDES[code]
        rng = range_of(1e3 * amplitude)
        pattern = "pilot_d" if dbl else "pilot_p"
        tag = "d" if dbl else "p"
        reference = self.settle(f"ref{tag}_{code}", "idle", 0.0, rng, hint_mv, ref=True, dbl=dbl,
                                amplitude=amplitude)
        peak = reference["reference_mv"] / 1e3
        row = {"code": code, "amplitude_mv": 1e3 * amplitude, "peak_mv": 1e3 * peak, "range": rng,
               "pattern": pattern, "reference": reference["reading_mv"]}
        for shape in (("long",) if dbl else CHANNELS):
            scale = pilot_d_scale(self.shapes[shape]) if dbl else 1.0
            result = self.settle(f"{shape}{tag}_{code}", pattern, peak * scale, rng, reference["reading_mv"],
                                 shape=self.shapes[shape])
            row[shape] = result["reading_mv"]
        return row


def corner_run(corner, folder, parallel=PARALLEL, codes=REFERENCE_CODES, pilot_d_codes=PILOT_D_CODES):
    """Every point at one corner. Each range is a series in rising amplitude, every point starting from the
    reading of the last, and the ranges run side by side."""
    folder = Path(folder)
    shapes, pulse_cpu = pulses(corner, folder / "pulses")
    setup = pklaw.standalone(corner, folder / "law")
    run = Corner(setup, shapes)
    jobs = sorted([(code, False) for code in codes] + [(code, True) for code in pilot_d_codes])
    series = {}
    for code, dbl in jobs:
        series.setdefault(range_of(1e3 * ladder_table.REFERENCE_AMPLITUDES[code]), []).append((code, dbl))
    for rng in sorted(series):
        run.baseline(rng)

    def one(rng):
        rows, ratio = [], HINT_RATIO[rng]
        for code, dbl in series[rng]:
            amplitude_mv = 1e3 * ladder_table.REFERENCE_AMPLITUDES[code]
            try:
                row = run.point(code, ratio * amplitude_mv, dbl)
            except (RuntimeError, ValueError) as error:
                # a point that cannot be solved is kept as a failure, so the others still get their figures
                rows.append({"code": code, "amplitude_mv": amplitude_mv, "range": rng,
                             "pattern": "pilot_d" if dbl else "pilot_p", "error": str(error)})
                continue
            ratio = max(row["reference"], 1.0) / row["peak_mv"]
            rows.append(row)
        return rows

    with ThreadPoolExecutor(parallel) as pool:
        rows = [row for group in pool.map(one, sorted(series)) for row in group]
    flatness = {}
    for rng in range(3):
        frequencies, gains = chain_ac(setup, rng)
        flatness[rng] = flatness_pct(frequencies, gains)
    for row in rows:
        if "error" not in row:
            row["spread_pct"] = spread_pct([row[key] for key in ("long", "short", "reference") if key in row])
    return {"corner": corner, "rows": rows, "flatness": flatness,
            "idle_mv": {rng: result["hold_mv"] for rng, result in run.idle.items()},
            "cpu_seconds": setup.cpu + pulse_cpu}


# report

def report(results, out=sys.stdout):
    spreads, flatness = {}, {}
    for result in results:
        corner = result["corner"]
        for row in result["rows"]:
            if "error" in row:
                print(f"{corner} {row['pattern']} code {row['code']} range {row['range']}  failed: {row['error']}",
                      file=out)
                continue
            readings = "  ".join(f"{key} {row[key]:7.2f}" for key in ("long", "short", "reference") if key in row)
            print(f"{corner} {row['pattern']} {row['peak_mv']:6.1f} mV range {row['range']}  {readings} mV"
                  f"  spread {row['spread_pct']:.2f}%", file=out)
            if row["pattern"] == "pilot_p":
                spreads[(corner, row["code"])] = row["spread_pct"]
        for rng, value in result["flatness"].items():
            flatness[(corner, rng)] = value
            print(f"{corner} chain_flatness_pct_r{rng} = {value:.2f}", file=out)
        corner_spreads = {key: value for key, value in spreads.items() if key[0] == corner}
        print(f"{corner} shape_spread_pct = {worst(corner_spreads)[1]:.3f}", file=out)
    failed = sum("error" in row for result in results for row in result["rows"])
    figures = {"shape_spread_pct": worst(spreads)[1], "chain_flatness_pct": worst(flatness)[1],
               "failed_points": failed, "cpu_seconds": sum(result["cpu_seconds"] for result in results)}
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}", file=out)
    return figures


def record(path, results, figures, command, collected=False):
    corners_run = ", ".join(result["corner"] for result in results)
    lines = [f"Generated by `{command}`, do not edit.", "",
             "# Detector shape sensitivity", "",
             "Each figure is a settled hold above the idle hold of its range, found by the zero-drift solve of the "
             "law decks on the schematic without mismatch, polarity 0. The reference is the ladder's own at the "
             "code given, in pilot P's pattern, and both pilots are built from the equalised pulse of their channel "
             "at the CTLE output, simulated through the front end at the same corner with zero transmitter taps, "
             "and scaled so that their peak equals the amplitude that the ladder gave the reference in its run. "
             f"The limit is {SPREAD_LIMIT_PCT:g}% between the largest and the smallest reading of a point, over "
             "their mean."
             + (" Each corner was run on its own by `python -m laokeen.pkshape --corners CORNER --folder "
                "build/pkdet_shape` and the record was written from their results." if collected else ""), "",
             "## Pilot P against the reference", "",
             "| Corner | Code | Peak (mV) | Range | Long (mV) | Short (mV) | Reference (mV) | Spread (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            if "error" in row:
                lines.append(f"| {result['corner']} | {row['code']} | {row['amplitude_mv']:.1f} | {row['range']} | "
                             f"failed | failed | failed | failed |" if row["pattern"] == "pilot_p" else
                             f"| {result['corner']} | {row['code']} | {row['amplitude_mv']:.1f} | {row['range']} | "
                             f"failed | failed | failed |")
            elif row["pattern"] == "pilot_p":
                lines.append(f"| {result['corner']} | {row['code']} | {row['peak_mv']:.1f} | {row['range']} | "
                             f"{row['long']:.2f} | {row['short']:.2f} | {row['reference']:.2f} | "
                             f"{row['spread_pct']:.2f} |")
    lines += ["", "## Pilot D against the reference in pilot D's pattern", "",
              "The long channel's pilot D is scaled so that its positive peak, which polarity 0 reads, equals the "
              "reference amplitude.", "",
              "| Corner | Code | Peak (mV) | Range | Long (mV) | Reference (mV) | Difference (%) |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            if row["pattern"] == "pilot_d" and "error" not in row:
                lines.append(f"| {result['corner']} | {row['code']} | {row['peak_mv']:.1f} | {row['range']} | "
                             f"{row['long']:.2f} | {row['reference']:.2f} | {row['spread_pct']:.2f} |")
    lines += ["", "## Chain flatness", "",
              f"Largest deviation of the gain from the detector's input pins to the chain's output node from its "
              f"mean over {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz (ac run, polarity 0). The limit is "
              f"{FLATNESS_LIMIT_PCT:g}%.", "",
              "| Corner | Range 0 (%) | Range 1 (%) | Range 2 (%) |", "|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['corner']} | " + " | ".join(f"{result['flatness'][rng]:.2f}" for rng in range(3))
                     + " |")
    met = figures["shape_spread_pct"] <= SPREAD_LIMIT_PCT and not figures["failed_points"]
    lines += ["", "## Result", "",
              f"The worst spread of pilot P over {corners_run} is {figures['shape_spread_pct']:.2f}%, so the "
              f"{SPREAD_LIMIT_PCT:g}% limit is {'met' if met else 'not met'}. The worst chain flatness is "
              f"{figures['chain_flatness_pct']:.2f}%, so its {FLATNESS_LIMIT_PCT:g}% limit is "
              f"{'met' if figures['chain_flatness_pct'] <= FLATNESS_LIMIT_PCT else 'not met'}. "
              f"The run took {figures['cpu_seconds']:.0f} CPU seconds."]
    if figures["failed_points"]:
        lines[-1] += (f" {figures['failed_points']} points could not be solved and count as failed, so the limit is "
                      "not met whatever the others read.")
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laokeen.pkshape")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "pkdet_shape")
    parser.add_argument("--record", type=Path, help="markdown record to write")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="ngspice runs at once")
    parser.add_argument("--codes", help="reference codes, comma separated, instead of the full set")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the corners' results already in the folder")
    args = parser.parse_args(argv)
    codes = tuple(int(code) for code in args.codes.split(",")) if args.codes else REFERENCE_CODES
    pilot_d = PILOT_D_CODES if not args.codes else tuple(code for code in PILOT_D_CODES if code in codes)

    results = []
    for corner in args.corners.split(","):
        if args.collect:
            path = args.folder / f"{corner}.json"
            if not path.is_file():
                parser.error(f"{path} is missing: run that corner first")
            result = json.loads(path.read_text())
            result["flatness"] = {int(rng): value for rng, value in result["flatness"].items()}
        else:
            result = corner_run(corner, args.folder / corner, args.parallel, codes, pilot_d)
            (args.folder / f"{corner}.json").write_text(json.dumps(result, indent=1))
        results.append(result)
    figures = report(results)
    if not args.collect:
        print(f"cpu_seconds_children = {cpu_seconds():.1f}")
    if args.record:
        command = COMMAND if not args.codes and args.corners == "tt,ss,ff" and not args.collect else \
            "python -m laokeen.pkshape " + " ".join(argv if argv is not None else sys.argv[1:])
        record(args.record, results, figures, command, args.collect)


if __name__ == "__main__":
    sys.exit(main())
