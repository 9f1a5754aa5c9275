"""Block characterisation at one corner, written as the params file that the real-number model reads."""

import argparse
import contextlib
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from laokeen import channel as channels
from laokeen import corners, ladder_table, ngspice, picode, pisweep, pkdet_table, pklaw, tx, waves

ROOT = Path(__file__).resolve().parents[2]
UI = 62.5e-12
T0 = 100e-12
PERIOD = pisweep.PERIOD
LEAVES = ["rx_term", "ctle", "bias", "slicer", "pi", "clkbuf", "latch", "div2", "deser_inv", "pkdet", "cmp", "ladder"]
SUPPLIES = {"term": "vdd_term", "bias": "vdd_bias", "ctle": "vdd_ctle", "slicers": "vdd_slc", "training": "vdd_pk",
            "pi": "vdd_pi", "clkbuf": "vdd_ckb", "deser": "vdd_des"}
THRESHOLD_CODES = 64
SWEEP_STRIDE = 4
SWEEP_STEP = 4e-12
CORNER_INDEX = {"tt": 0, "ss": 1, "ff": 2}

# pulses
CHANNELS = {"short": "ch_short", "long": "ch_long", "24db": "ch_24db"}
PULSE_STEP = 2e-12
# at 4 ps the cursors at the peak phase stay within 0.25% of h0 of a 2 ps run, and at 6 ps within 0.35% of
# a 4 ps run. The long channel keeps 4 ps because its pulse shapes the detector's pilots, and at 6 ps pilot D
# at 40 mV read 2.5% higher at ss. The short channel keeps it for short_h1_h0, which reads the peak sample,
# and at 6 ps its flat top put that sample 3 ps later
MODEL_PULSE_STEPS = {"short": 4e-12, "long": 4e-12, "24db": 6e-12}
PULSE_STOP = 3.4e-9
# the short channel peaks about 0.7 ns after launch and holds under 0.1% of its peak past 2.4 ns, while the
# tails of the other two still carry 1 to 4% of theirs between 3.0 and 3.4 ns
MODEL_PULSE_STOPS = {"short": 2.4e-9, "long": 3.4e-9, "24db": 3.4e-9}
PULSE_DT = 1e-12
TAIL_UI = 24
TAIL_LIMIT = 0.01

# coupling and detector hold, as drawn
COUPLING_FARADS = 100e-9
# behind the coupling capacitors the pads sit at the termination's divider (2.5 kohm over 15 kohm), where source
# stepping does not always find them, and ngspice's transient fallback then leaves them at about 0.32 V
PAD_DIVIDER = 15 / 17.5
PAD_NODESET = f".nodeset v(padp)={{vdd*{PAD_DIVIDER!r}}} v(padn)={{vdd*{PAD_DIVIDER!r}}}"
PAD_TOLERANCE = 0.02
TERMINATION_OHMS = 50.0
HOLD_FARADS = 100e-15
BLEED_OHMS = 2e6

# detector points in range 0, pilots shaped by the long channel's pulse where the bench simulated it
SHAPE_CHANNEL = "long"
PILOT_P_PEAKS_MV = (15, 30, 50)
PILOT_D_PEAKS_MV = (20, 40)
# the revised detector reads pilot D within 2% alike in both polarities (tt law), and its runs cost
# about 15 CPU s each, so pilot D is simulated in polarity 0 and taken the same in polarity 1
PILOT_D_POLARITIES = (0,)
POLARITIES = (0, 1)
# peak scales from 0.05 to 5 at equal ratios, because at ss with every wire load doubled a 15 mV pilot reads
# below the tt law at a fifth of its peak
FIT_RATIO = 25.0 ** (1 / 4000)
FIT_GRID = 0.2 * FIT_RATIO ** np.arange(-int(math.ceil(math.log(4) / math.log(FIT_RATIO))), 4001)
KNOT_SPACING = 0.02

# first holds of the detector solves, from the detector stage's earlier run at each corner, as the start holds
# that settle, which lie 0.2 to 1.7 mV under the period means that the readings take: the settled idle hold
# (mV), pilot P at PILOT_P_PEAKS_MV above it (mV), the pilot P peaks that pilot D at PILOT_D_PEAKS_MV starts
# as over its own peak, and the pilot P peak that the reference starts as (mV). Other corners start from the
# tt table, PILOT_D_PEAK_RATIOS and REFERENCE_PEAK_MV
PRIORS = {"tt": (118.29, (13.58, 45.75, 81.78), (0.722, 0.814), 42.9),
          "ss": (117.05, (2.27, 15.52, 41.97), (0.555, 0.776), 40.5),
          "ff": (123.22, (17.09, 49.81, 85.06), (0.727, 0.805), 44.3)}
REFERENCE_PEAK_MV = 44.0
PILOT_D_PEAK_RATIOS = (0.75, 0.82)
# every solve starts just above its predicted hold, close enough that a first run within tolerance ends it
HOLD_MARGIN = 0.1e-3
SOLVE_STEP = 0.3e-3
PERIODS_PER_TAU = 3.5
# a reference run costs about six pilot runs, so its solve stops at a looser drift; the period mean moves by
# about 0.9 of the last run's drift, so the reading is then within about 0.3 mV. It also starts closer, and a
# first run within the pilots' tolerance ends it, the hold extrapolated along the slope of the solve before
# it, which came within 13% of the reference's own at every corner
REFERENCE_TOLERANCE = 0.3e-3
REFERENCE_MARGIN = 0.1e-3

# nominal and assumed
SAMPLE_DELAY_PS = 0.0
DESER_LATENCY_PS = 253.0
CMP_OFFSET_MV = 0.0
SLICER_OFFSET_MV = (12.0, -12.0, -12.0, 12.0)
NOISE_MV = 1.0
JITTER_PS = 0.5
DETECTOR_NOISE_MV = 0.5

# params file
FIXED_COUNTS = {"corner_index": 1, "vdd": 1, "mid": 1, "ui_ps": 1, "pulse_dt_ps": 1, "dc_gain": 1,
                "coupling_tau_ns": 1, "pi_delay_ps": picode.CODES, "sample_delay_ps": 1, "deser_latency_ps": 1,
                "threshold_step_mv": 1, "reading_taps_mv": ladder_table.CODES, "reference_mv": 2, "baseline_mv": 6,
                "cmp_offset_mv": 1, "settle_up_ns": 1, "settle_down_ns": 1, "slicer_offset_mv": 4, "noise_mv": 1,
                "jitter_ps": 1, "detector_noise_mv": 1}
PULSE_KEYS = tuple(f"pulse_{name}" for name in CHANNELS)
LAW_KEYS = tuple(f"law_{pattern}_{rng}_{pol}" for pattern in "pd" for rng in range(3) for pol in range(2))
KEYS = (*FIXED_COUNTS, *PULSE_KEYS, *LAW_KEYS)
MIN_PULSE_SAMPLES = int(round(TAIL_UI * UI / PULSE_DT))


@dataclass
class Bench:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    cpu: dict = field(default_factory=dict)
    mid: float = 0.0
    vref: float = 0.0
    op: dict = None

    def includes(self, *extra):
        files = [self.header, self.netlist, *extra]
        return "\n".join(f".include {Path(name).resolve()}" for name in files)

    def ngspice(self, name, text):
        log, self.cpu[name] = ngspice.run(self.folder, name, text)
        return log


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


@contextlib.contextmanager
def stage(name, out=sys.stderr, prefix="characterise", record=None):
    """Names a stage as it starts and gives its CPU seconds in child processes when it ends."""
    print(f"{prefix}: {name} ...", file=out, flush=True)
    start = cpu_seconds()
    yield
    used = cpu_seconds() - start
    if record is not None:
        record[name] = used
    print(f"{prefix}: {name} done, {used:.0f} CPU s", file=out, flush=True)


def spice_level(name):
    return ROOT / "spice" / f"{name}.spice"


def channel(name):
    path = ROOT / "build" / "channels" / f"{name}.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make first")
    return path


def supplies():
    return "\n".join(f"v{group} {net} 0 {{vdd}}" for group, net in SUPPLIES.items())


def training_ports(threshold_code=0):
    """rx_afe training-path ports as trained: detector and comparator disabled, the error threshold at its code.

    pk_q is left to the bench, which loads it.
    """
    if not 0 <= threshold_code < THRESHOLD_CODES:
        raise ValueError(f"threshold code {threshold_code} is outside 0 to {THRESHOLD_CODES - 1}")
    held = ["0"] * 9
    reading = ["0"] * 6
    threshold = ["vdd_pk" if threshold_code >> bit & 1 else "0" for bit in range(6)]
    reference = ["0"] * 4
    return " ".join([*held, "pk_q", *reading, *threshold, *reference])


def afe_instance(name, ck="0", ckb="0", threshold_code=0):
    return (f"{name} padp padn {ck} {ckb} deven dodd eeven eodd vbn_pi vbn_pk vref vdd_bias "
            f"{training_ports(threshold_code)} vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk 0 rx_afe")


def front_end(channel_name):
    """Channel, coupling capacitors and the front end with its slicers held in precharge."""
    return "\n".join([
        f"xch txp txn chp chn {channel_name}",
        f"cacp chp padp {COUPLING_FARADS:g}",
        f"cacn chn padn {COUPLING_FARADS:g}",
        afe_instance("xafe"),
        "cload_pk_q pk_q 0 {1f*cscale}",
        supplies()])


def corner_params(header):
    """The .param values of a corner header, by name."""
    found = {name.lower(): value for name, value in
             re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())}
    values = {}
    for name in ("vdd", "rscale", "cscale"):
        if name not in found:
            raise ValueError(f"{header}: no .param {name}")
        values[name] = float(found[name])
    return values


# operating point

def read_op(text):
    """Node voltages from ngspice's print all after an op, device-internal nodes and branch currents left out."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise ValueError(f"operating point: cannot read {line!r}")
        name, value = fields[0], float(fields[2])
        if not math.isfinite(value):
            raise ValueError(f"operating point: {name} is {value}")
        if "#" not in name:
            values[name] = value
    return values


def check_pads(values, vdd):
    """Raises unless both pads sit at the termination's divider of the supply."""
    for pad in ("padp", "padn"):
        if pad not in values:
            raise ValueError(f"operating point: no {pad}")
        if abs(values[pad] / vdd - PAD_DIVIDER) > PAD_TOLERANCE:
            raise ValueError(f"operating point: {pad} at {values[pad]:.4g} V, the termination puts it at "
                             f"{PAD_DIVIDER * vdd:.4g} V")


def nodeset(values, per_line=6):
    """A .nodeset card holding every node voltage given."""
    if not values:
        raise ValueError("a nodeset needs at least one node")
    cards = [f"v({name})={value:.9g}" for name, value in sorted(values.items())]
    lines = [" ".join(cards[index:index + per_line]) for index in range(0, len(cards), per_line)]
    return "\n".join([f".nodeset {lines[0]}", *(f"+ {line}" for line in lines[1:])])


def operating_point(bench):
    """The front end's node voltages without the channel and the coupling capacitors, found once a bench.

    The pulse decks start from them, because with the channel in the deck source stepping missed the pads'
    divider in some decks (the short channel's at tt) and the transient fallback cannot charge 100 nF.
    """
    if bench.op is None:
        text = "\n".join([
            "* front-end operating point",
            bench.includes(spice_level("rx_afe")),
            afe_instance("xafe"),
            "cload_pk_q pk_q 0 {1f*cscale}",
            supplies(),
            "* plain newton never converges here, so source stepping starts at once",
            ".option noopiter",
            ".control", "op", "print all > operating_point.txt", ".endc", ".end"])
        bench.ngspice("operating_point", text)
        values = read_op((bench.folder / "operating_point.txt").read_text())
        check_pads(values, bench.vdd)
        bench.op = values
    return bench.op


# pulse response

def pulse(bench, channel_name, stop=PULSE_STOP, step=PULSE_STEP):
    """Differential CTLE output for one +1 symbol launched at T0, less its value before the symbol arrives."""
    name = f"pulse_{channel_name}"
    source = tx.subcircuit("bench_tx", tx.fir([1] + [0] * 8, 0, 0), t0=T0)
    probes = ["v(xafe.outp)", "v(xafe.outn)", "v(xafe.mid)", "v(vref)"]
    text = "\n".join([
        f"* front-end pulse response, {channel_name}",
        bench.includes(spice_level("rx_afe"), channel(channel_name)),
        source,
        "xtx txp txn bench_tx",
        front_end(channel_name),
        nodeset(operating_point(bench)),
        f".tran {step:.3g} {stop:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt {' '.join(probes)}", ".endc", ".end"])
    bench.ngspice(name, text)
    data = waves.read_wrdata(bench.folder / f"{name}.txt", ["time", *probes])
    vdiff = data["v(xafe.outp)"] - data["v(xafe.outn)"]
    bench.mid = float(data["v(xafe.mid)"][0])
    bench.vref = float(data["v(vref)"][0])
    return data["time"], vdiff - vdiff[0]


def resample(time, response, start=T0, dt=PULSE_DT):
    """Samples of a response at start, start + dt, ... up to the end of the run."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 2:
        raise ValueError("time and response must be 1-D arrays of the same length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if dt <= 0 or not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(math.floor((time[-1] - start) / dt + 1e-6)) + 1
    return np.interp(start + dt * np.arange(count), time, response)


def check_pulse(samples, dt=PULSE_DT, name="pulse"):
    """Raises unless the pulse has a positive peak, runs TAIL_UI past it, and ends below TAIL_LIMIT of it.

    Returns the largest magnitude over the last UI as a fraction of the peak.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_PULSE_SAMPLES or not np.all(np.isfinite(samples)):
        raise ValueError(f"{name}: needs at least {MIN_PULSE_SAMPLES} finite samples")
    peak = int(np.argmax(samples))
    if samples[peak] <= 0 or abs(samples.min()) > samples[peak]:
        raise ValueError(f"{name}: no positive main cursor")
    after = (samples.size - 1 - peak) * dt
    if after < TAIL_UI * UI:
        raise ValueError(f"{name}: ends {after / UI:.1f} UI after its peak, {TAIL_UI} needed")
    last = samples[-int(round(UI / dt)):]
    tail = float(np.max(np.abs(last)) / samples[peak])
    if tail > TAIL_LIMIT:
        raise ValueError(f"{name}: its last UI reaches {100 * tail:.2f}% of the peak, {100 * TAIL_LIMIT:g}% allowed")
    return tail


def cursors(time, response, span=(-2, 3)):
    """Cursors h(k) of a pulse response at its peak phase, and the peak time relative to the launch."""
    peak = int(np.argmax(response))
    if response[peak] <= 0 or abs(response.min()) > response[peak]:
        raise RuntimeError("the front-end pulse response has no positive main cursor")
    at = time[peak]
    values = {k: float(np.interp(at + k * UI, time, response)) for k in range(span[0], span[1] + 1)}
    return values, at - T0


# front-end ac response

def ctle_ac(bench):
    """DC gain in dB and the boost at 8 GHz over it, from the pads to the CTLE output with its real load."""
    text = "\n".join([
        "* ctle ac response with its slicer load",
        bench.includes(spice_level("rx_afe")),
        "vinp srcp 0 dc 0 ac 0.5",
        "vinn srcn 0 dc 0 ac -0.5",
        "rsp srcp chp 50",
        "rsn srcn chn 50",
        f"cacp chp padp {COUPLING_FARADS:g}",
        f"cacn chn padn {COUPLING_FARADS:g}",
        afe_instance("xafe"),
        "cload_pk_q pk_q 0 {1f*cscale}",
        nodeset(operating_point(bench)),
        supplies(),
        ".ac dec 40 10meg 20g",
        ".control", "run",
        "let gain = db((v(xafe.outp)-v(xafe.outn))/(v(padp)-v(padn)))",
        "meas ac dc_gain find gain at=10meg",
        "meas ac hf_gain find gain at=8g",
        "print dc_gain hf_gain",
        ".endc", ".end"])
    log = bench.ngspice("ctle_ac", text)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(dc_gain|hf_gain)\s*=\s*(\S+)", log)}
    if set(found) != {"dc_gain", "hf_gain"}:
        raise RuntimeError("ctle_ac printed no gain")
    return found["dc_gain"], found["hf_gain"] - found["dc_gain"]


def coupling_tau(rscale, channel_name="ch_long"):
    """Time constant of the coupling capacitor in series with the source, the channel leg and the termination.

    The 100 nF and the source's 50 ohm carry no corner spread in the benches, the termination does.
    """
    if not 0.5 < rscale < 2:
        raise ValueError(f"rscale {rscale} is not a corner's resistor spread")
    line = channels.CHANNELS[channel_name]
    leg = line.line.rdc * channels.channel_length(line)
    return COUPLING_FARADS * (tx.SOURCE_RESISTANCE + leg + TERMINATION_OHMS * rscale)


# interpolator

def miss(delay, centre):
    """Signed distance of a ck rising edge from the eye centre, modulo one UI."""
    return (delay - centre + UI / 2) % UI - UI / 2


def interpolate(measured, stride, period=PERIOD):
    """Delay of every code from the delays of every stride-th code, interpolated along the advancing phase."""
    delays = {}
    for code in sorted(measured):
        following = measured[(code + stride) % picode.CODES]
        advance = (following - measured[code]) % period
        if not 0 < advance < period / 4:
            raise RuntimeError(f"interpolator phase does not advance between codes {code} and {code + stride}")
        for offset in range(stride):
            delays[code + offset] = (measured[code] + advance * offset / stride) % period
    return delays


def sweep(bench):
    """Time of ck's rising edge modulo one period for all 64 codes, from every fourth code on the clock path.

    The bench clocks start at time 0, as in the lane, so the delays share the pulses' time axis.
    """
    swept = list(range(0, picode.CODES, SWEEP_STRIDE))
    results = pisweep.run_codes(bench.header, bench.netlist, spice_level("rx_clk"), swept, bench.folder / "pisweep",
                                step=SWEEP_STEP, bias_cell=True)
    return interpolate({code: result["delay"] for code, result in zip(swept, results)}, SWEEP_STRIDE)


# detector law

def law_reading(law, peaks):
    """Reading of a piecewise-linear law at the given peaks, extrapolated on its last segment."""
    points = np.asarray(law, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise ValueError("a law is a sequence of at least two (peak, reading) pairs")
    if np.any(np.diff(points[:, 0]) <= 0) or np.any(np.diff(points[:, 1]) <= 0):
        raise ValueError("the law does not rise")
    peaks = np.asarray(peaks, dtype=float)
    slope = (points[-1, 1] - points[-2, 1]) / (points[-1, 0] - points[-2, 0])
    inside = np.interp(peaks, points[:, 0], points[:, 1])
    return np.where(peaks > points[-1, 0], points[-1, 1] + slope * (peaks - points[-1, 0]), inside)


def fit_shape(law, points, scale_readings=True, grid=FIT_GRID):
    """Scales (a, b) for which a * law(b * peak) comes nearest the points in relative error, a = 1 if fixed.

    Two points meet both scales exactly, and often a second time with the lowest point on the law's foot,
    which is a straight line to its first point and holds no shape. Two points therefore keep the lowest on
    or above the law's first point.
    """
    points = np.asarray(points, dtype=float)
    needed = 2 if scale_readings else 1
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < needed:
        raise ValueError(f"a fit needs at least {needed} (peak, reading) point{'s' if needed > 1 else ''}")
    if not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise ValueError("every point to fit needs a positive, finite peak and reading: "
                         + ", ".join(f"({peak:g}, {reading:g})" for peak, reading in points))
    peaks, readings = points[:, 0], points[:, 1]
    shape = law_reading(law, grid[:, None] * peaks[None, :]) / readings[None, :]
    if scale_readings:
        scale = shape.sum(axis=1) / (shape ** 2).sum(axis=1)
    else:
        scale = np.ones(len(grid))
    error = ((scale[:, None] * shape - 1) ** 2).sum(axis=1)
    lowest = 0
    if scale_readings and len(points) == 2:
        knot = min(float(peak) for peak, _ in law if peak > 0)
        lowest = int(np.searchsorted(grid * peaks.min(), knot * (1 - 1e-9)))
        if lowest >= len(grid) - 1:
            raise ValueError(f"the lowest point {peaks.min():g} cannot reach the law's first point {knot:g}")
    best = lowest + int(np.argmin(error[lowest:]))
    if best in (0, len(grid) - 1):
        raise ValueError(f"the fit of the law's shape ends at the edge of its grid (b = {grid[best]:g})")
    return float(scale[best]), float(grid[best])


def corner_law(law, points, scale_readings=True):
    """The law's shape fitted to the points, corrected to pass through each, with the shape kept beyond them.

    The correction is the ratio of each point to the fit, linear between the points and held beyond them.
    """
    a, b = fit_shape(law, points, scale_readings)
    points = sorted((float(peak), float(reading)) for peak, reading in points)
    peaks = np.array([peak for peak, _ in points])
    ratios = np.array([reading for _, reading in points]) / (a * law_reading(law, b * peaks))
    shaped = [float(peak) / b for peak, _ in law if peak > 0]
    knots = sorted([*map(float, peaks), *(peak for peak in shaped if np.min(np.abs(peaks / peak - 1)) > KNOT_SPACING)])
    result = [(0.0, 0.0)]
    for peak in knots:
        reading = a * float(law_reading(law, b * peak)) * float(np.interp(peak, peaks, ratios))
        result.append((peak, reading))
    if any(r2 <= r1 for (_, r1), (_, r2) in zip(result, result[1:])):
        raise ValueError("the fitted law does not rise: " + ", ".join(f"({p:.3g}, {r:.3g})" for p, r in result))
    return result, (a, b)


def range_scale(table, rng, pol=0, grid=np.geomspace(1.0, 20.0, 6001)):
    """Peak scale s for which the tt table's law of a range, read at s times the peak, matches range 0."""
    base = np.array([point for point in table.LAW[(0, pol)] if point[0] > 0], dtype=float)
    other = table.LAW[(rng, pol)]
    readings = law_reading(other, grid[:, None] * base[None, :, 0])
    error = (((readings - base[None, :, 1]) / base[None, :, 1]) ** 2).sum(axis=1)
    best = int(np.argmin(error))
    if best in (0, len(grid) - 1):
        raise ValueError(f"range {rng}: the peak scale ends at the edge of its grid ({grid[best]:g})")
    return float(grid[best])


def drift_slope(samples, one_side=False):
    """Change of the drift per period with the hold, between the nearest samples whose drifts differ in sign.

    With one_side, samples that all lie on one side of the settled hold give the slope between the two of
    least drift.
    """
    points = sorted((float(hold), float(change)) for hold, change in samples)
    if any(not np.isfinite(value) for point in points for value in point):
        raise ValueError("a drift sample is not finite")
    pairs = [(a, b) for a, b in zip(points, points[1:]) if (a[1] > 0) != (b[1] > 0) and b[0] > a[0]]
    if pairs:
        (h1, d1), (h2, d2) = min(pairs, key=lambda pair: pair[1][0] - pair[0][0])
    elif not one_side:
        raise ValueError("the samples do not bracket the settled hold")
    else:
        nearest = sorted(sorted(points, key=lambda point: abs(point[1]))[:2])
        if len(nearest) < 2 or nearest[1][0] == nearest[0][0]:
            raise ValueError("a drift slope needs two samples at different holds")
        (h1, d1), (h2, d2) = nearest
    return (d2 - d1) / (h2 - h1)


def settle_time(samples, period=pklaw.PERIOD):
    """Time constant of the hold about its settled point, from the (hold, drift per period) samples of a solve.

    The pair of samples nearest each other with drifts of opposite sign gives the slope s of drift against
    hold, and the hold's error shrinks by 1 + s each period.
    """
    slope = drift_slope(samples, one_side=True)
    if not -1 < slope < 0:
        raise ValueError(f"drift slope {slope:.3g} per period does not settle")
    return -period / math.log(1 + slope)


def newton_periods(samples, stretch=1.0, low=1.5, high=10.0):
    """Periods of drift that step a solve's hold to its settled point, from the slope of an earlier solve."""
    slope = drift_slope(samples, one_side=True)
    return high if slope >= 0 else min(max(-stretch / slope, low), high)


def predicted(law, points, peak):
    """Reading at a peak by the law fitted to the points found so far.

    Without points the law is read as it is, one point scales its peak axis, and more points fit it as the
    params file does.
    """
    if not points:
        return float(law_reading(law, [peak])[0])
    given = np.asarray(points, dtype=float)
    if given.ndim != 2 or given.shape[1] != 2 or not np.all(np.isfinite(given)) or np.any(given <= 0):
        raise ValueError(f"points {points!r} are not positive (peak, reading) pairs")
    try:
        if len(points) == 1:
            _, scale = fit_shape(law, points, scale_readings=False)
            return float(law_reading(law, [scale * peak])[0])
        fitted, _ = corner_law(law, points)
        return float(law_reading(fitted, [peak])[0])
    except ValueError:
        # only a solve's start, so a law that does not fit falls back to the last point's ratio
        last_peak, last_reading = max(points)
        return float(law_reading(law, [peak])[0]) * last_reading / float(law_reading(law, [last_peak])[0])


def solve(setup, *args, **options):
    """pklaw's zero-drift solve and the (hold, drift) samples that its search took."""
    result = pklaw.solve(setup, *args, **options)
    return result, result["samples"]


def detector(bench, shape=None, table=pkdet_table):
    """Settled holds in range 0: idle, pilot P, pilot D and the reference in polarity 0.

    With a shape (the equalised pulse at the CTLE output, 1 ps samples) the pilots are built from that pulse,
    as training sees them, instead of from rectangles. Each solve starts from the reading that the points
    found before it predict, and steps by the drift slope of the solve before it.
    """
    setup = pklaw.Setup(bench.header, bench.netlist, bench.folder, bench.corner, bench.vdd)
    idle_start = PRIORS[bench.corner][0] / 1e3 + HOLD_MARGIN if bench.corner in PRIORS else None
    idle, samples = solve(setup, "idle_r0_p0", "idle", 0.0, 0, 0, start=idle_start, skip=0, step=SOLVE_STEP,
                          periods_per_tau=PERIODS_PER_TAU, initial=True, bracketed=False)
    gate, floor = idle["gate"], idle["holdp_mv"] / 1e3
    found = {"idle": idle, "pilot_p": [], "pilot_d": {pol: [] for pol in POLARITIES}, "settle_up": [],
             "runs": {"idle": idle["runs"]}}
    steps = {"periods": newton_periods(samples), "slope": drift_slope(samples, one_side=True)}

    # the first hold lies above the settled one, where the drift changes gently and a step by the drift slope
    # lands close; from below the drift grows steeply and the search creeps up. A solve ends on either side
    # once its drift is within tolerance
    def settle(name, pattern, peak, pol, reading, margin=HOLD_MARGIN, **options):
        start = floor + reading / 1e3 + margin
        result, samples = solve(setup, name, pattern, peak / 1e3, 0, pol, start=start, gate=gate, skip=0,
                                step=SOLVE_STEP, periods_per_tau=steps["periods"], initial=True, bracketed=False,
                                **options)
        if len(samples) > 1:
            steps["periods"] = newton_periods(samples)
            steps["slope"] = drift_slope(samples, one_side=True)
        found["runs"][name] = result["runs"]
        return result, samples

    base = table.LAW[(0, 0)]
    prior, ratios, reference_peak = base, PILOT_D_PEAK_RATIOS, REFERENCE_PEAK_MV
    if bench.corner in PRIORS:
        _, readings, ratios, reference_peak = PRIORS[bench.corner]
        prior, _ = corner_law(base, list(zip(PILOT_P_PEAKS_MV, readings)))
    for peak in PILOT_P_PEAKS_MV:
        reading = predicted(prior, found["pilot_p"], peak)
        result, samples = settle(f"pilot_p_{peak}_r0_p0", "pilot_p", peak, 0, reading, shape=shape)
        found["pilot_p"].append((peak, result["hold_mv"] - idle["hold_mv"]))
        found["settle_up"].append(settle_time(samples))

    law_p, _ = corner_law(base, rising(found["pilot_p"]))
    # pilot D gives no settling time, so a first run within tolerance ends its solve as it does the reference's
    for pol in PILOT_D_POLARITIES:
        for peak, ratio in zip(PILOT_D_PEAKS_MV, ratios):
            reading = float(law_reading(law_p, [ratio * peak])[0])
            result, _ = settle(f"pilot_d_{peak}_r0_p{pol}", "pilot_d", peak, pol, reading, shape=shape,
                               slope=steps["slope"], single=pklaw.DRIFT_TOLERANCE)
            found["pilot_d"][pol].append((peak, result["hold_mv"] - idle["hold_mv"]))
    for pol in POLARITIES:
        if pol not in PILOT_D_POLARITIES:
            found["pilot_d"][pol] = list(found["pilot_d"][PILOT_D_POLARITIES[0]])

    reading = float(law_reading(law_p, [reference_peak])[0])
    reference, _ = settle("reference_r0_p0", "idle", 0.0, 0, reading, margin=REFERENCE_MARGIN, ref=True,
                          tolerance=REFERENCE_TOLERANCE, slope=steps["slope"], single=pklaw.DRIFT_TOLERANCE)
    found["reference"] = reference["hold_mv"] - idle["hold_mv"]
    return found


def rising(points):
    """Points in order of peak up to the last whose reading still rises, because past the top of the hold the
    reading flattens."""
    kept = []
    for peak, reading in sorted(points):
        if kept and reading <= kept[-1][1]:
            break
        kept.append((peak, reading))
    return kept


def laws(found, table=pkdet_table):
    """Every law of the params file from the range-0 points at this corner.

    Pilot P takes the tt table's shape scaled on both axes, and its polarity 1 is taken as polarity 0. Pilot D
    reads below pilot P at the same peak by close to one factor on the peak axis, so each polarity takes this
    corner's pilot P law scaled on the peak axis alone, because two points cannot pin down both scales.
    """
    law_p, fits = corner_law(table.LAW[(0, 0)], rising(found["pilot_p"]))
    chosen, fits = {}, {"p": fits}
    for pol in POLARITIES:
        chosen[("p", pol)] = law_p
        chosen[("d", pol)], fits[f"d{pol}"] = corner_law(law_p, rising(found["pilot_d"][pol]), scale_readings=False)
    result = {}
    for (letter, pol), law in chosen.items():
        for rng in range(3):
            scale = 1.0 if rng == 0 else range_scale(table, rng)
            result[f"law_{letter}_{rng}_{pol}"] = [(peak * scale, reading) for peak, reading in law]
    return result, fits


# params file

def params_keys(channels=tuple(CHANNELS)):
    """Keys of a params file that holds the pulses of these channels only."""
    unknown = [name for name in channels if name not in CHANNELS]
    if unknown or not channels:
        raise ValueError(f"channels {list(channels)}: expected one or more of {', '.join(CHANNELS)}")
    return tuple(key for key in KEYS if key not in PULSE_KEYS or key.removeprefix("pulse_") in channels)


def flatten(pairs):
    return [value for pair in pairs for value in pair]


def validate(key, values):
    values = [float(value) for value in values]
    if key not in KEYS:
        raise ValueError(f"unknown params key {key}")
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{key}: every value must be finite")
    if key in FIXED_COUNTS and len(values) != FIXED_COUNTS[key]:
        raise ValueError(f"{key}: {len(values)} values, {FIXED_COUNTS[key]} expected")
    if key in PULSE_KEYS and len(values) < MIN_PULSE_SAMPLES:
        raise ValueError(f"{key}: {len(values)} samples, at least {MIN_PULSE_SAMPLES} expected")
    if key in LAW_KEYS:
        if len(values) < 4 or len(values) % 2:
            raise ValueError(f"{key}: needs at least two (peak, reading) pairs")
        if values[:2] != [0.0, 0.0]:
            raise ValueError(f"{key}: does not start at (0, 0)")
        if any(b <= a for a, b in zip(values[0::2], values[2::2])) or \
                any(b <= a for a, b in zip(values[1::2], values[3::2])):
            raise ValueError(f"{key}: does not rise")
    return values


def number(value):
    return f"{value:.9g}"


def write_params(path, entries, title, required=KEYS):
    """Writes (key, values, how) entries, each under a comment saying how its value was found."""
    keys = [key for key, _, _ in entries]
    duplicated = sorted({key for key in keys if keys.count(key) > 1})
    missing = [key for key in required if key not in keys]
    if duplicated or missing:
        raise ValueError(f"params: duplicated {duplicated}, missing {missing}")
    lines = [f"# {title}"]
    for key, values, how in entries:
        if "\n" in how or not how.strip():
            raise ValueError(f"{key}: the comment must be one non-empty line")
        values = validate(key, values)
        lines += [f"# {how}", " ".join([key, str(len(values)), *map(number, values)])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, required=KEYS):
    """Values of every key of a params file, checked as the writer checks them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no params file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            count = int(fields[1])
            given = [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {line_number} is not 'name count values'") from None
        if count != len(given):
            raise ValueError(f"{path}: line {line_number} gives {len(given)} values against a count of {count}")
        if fields[0] in values:
            raise ValueError(f"{path}: {fields[0]} given twice")
        values[fields[0]] = validate(fields[0], given)
    missing = [key for key in required if key not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


# the whole characterisation

def characterise(bench, path, command, out=sys.stderr, channels=tuple(CHANNELS)):
    """Simulates the blocks at the bench's corner and writes the params file. Returns a summary.

    The params file holds the pulses of the given channels only, and the model then runs on those alone.
    """
    required = params_keys(channels)
    cpu = {}
    summary = {"cpu": cpu}
    params = corner_params(bench.header)

    with stage("ctle ac", out, record=cpu):
        dc_gain_db, boost_db = ctle_ac(bench)
    summary |= {"ctle_dc_gain_db": dc_gain_db, "ctle_boost_db": boost_db}

    pulses = {}
    for name in channels:
        channel_name = CHANNELS[name]
        with stage(f"pulse {name}", out, record=cpu):
            time, response = pulse(bench, channel_name, stop=MODEL_PULSE_STOPS[name], step=MODEL_PULSE_STEPS[name])
        samples = resample(time, response)
        summary[f"{name}_tail_pct"] = 100 * check_pulse(samples, name=channel_name)
        pulses[name] = (time, response, samples)
    if "short" in pulses:
        h_short, _ = cursors(*pulses["short"][:2])
        summary["short_h1_h0"] = h_short[1] / h_short[0]
    summary["pulses"] = pulses

    with stage("interpolator sweep", out, record=cpu):
        delays = sweep(bench)
    summary["delays"] = delays

    with stage("detector", out, record=cpu):
        found = detector(bench, shape=pulses[SHAPE_CHANNEL][2] if SHAPE_CHANNEL in pulses else None)
    law_values, fits = laws(found)
    settle_up = max(found["settle_up"])
    settle_down = HOLD_FARADS * params["cscale"] * BLEED_OHMS * params["rscale"]
    summary |= {"detector": found, "law_fits": fits, "settle_up_ns": 1e9 * settle_up,
                "settle_down_ns": 1e9 * settle_down, "detector_runs": sum(found["runs"].values())}

    vref_scale = bench.vref / ladder_table.REFERENCE_VOLTAGE
    tau = coupling_tau(params["rscale"])
    threshold_step = 2 * (bench.vdd - bench.mid) / ladder_table.THRESHOLD_STEPS
    summary |= {"mid_v": bench.mid, "vref_v": bench.vref, "threshold_step_mv": 1e3 * threshold_step,
                "coupling_tau_ns": 1e9 * tau}
    shaped = (f"with {CHANNELS[SHAPE_CHANNEL]}'s equalised pulse shape" if SHAPE_CHANNEL in pulses
              else "with rectangular symbols")
    law_comments = {
        "p": f"pilot P {shaped} simulated in range 0, polarity 0 at {', '.join(map(str, PILOT_P_PEAKS_MV))} mV peak by "
             f"zero-drift solves to {1e3 * pklaw.DRIFT_TOLERANCE:g} mV a period, the tt table's shape fitted to them "
             "between and beyond, polarity 1 taken as polarity 0",
        "d": f"pilot D {shaped} simulated in range 0, polarity 0 at {', '.join(map(str, PILOT_D_PEAKS_MV))} mV peak, "
             f"polarity 1 taken as polarity 0, by zero-drift solves to {1e3 * pklaw.DRIFT_TOLERANCE:g} mV a period, "
             "this corner's pilot P law on a peak axis fitted to them between and beyond"}
    scaled = ", ranges 1 and 2 the range-0 law on a peak axis scaled by the tt table's ratio of ranges"
    entries = [
        ("corner_index", [CORNER_INDEX.get(bench.corner, 3)], f"corner {bench.corner}"),
        ("vdd", [bench.vdd], "corner supply"),
        ("mid", [bench.mid], "simulated, the data common mode at the operating point of the pulse runs, which the "
                            "coupling capacitors make the same for every channel"),
        ("ui_ps", [1e12 * UI], "nominal"),
        ("pulse_dt_ps", [1e12 * PULSE_DT], "nominal, the pulses' sample spacing"),
        *[(f"pulse_{name}", pulses[name][2],
           f"simulated, {CHANNELS[name]} through the front end to the CTLE output at "
           f"{1e12 * MODEL_PULSE_STEPS[name]:g} ps steps, resampled from launch, last UI at "
           f"{summary[f'{name}_tail_pct']:.2f}% of the peak")
          for name in channels],
        ("dc_gain", [10 ** (dc_gain_db / 20)], "simulated, pads to CTLE output at 10 MHz (ac)"),
        ("coupling_tau_ns", [1e9 * tau],
         "computed, 100 nF in series with the 50 ohm source, the long channel's DC leg resistance and the "
         "termination's 50 ohm times rscale"),
        ("pi_delay_ps", [1e12 * delays[code] for code in range(picode.CODES)],
         "simulated, ck rising edge modulo 125 ps on the clock path at every fourth code, interpolated between"),
        ("sample_delay_ps", [SAMPLE_DELAY_PS], "nominal, not characterised, the slicers taken to decide at ck's rising edge"),
        ("deser_latency_ps", [DESER_LATENCY_PS],
         "nominal constant, the latency that the lane bench measured in its tt transient (schematic)"),
        ("threshold_step_mv", [1e3 * threshold_step], "simulated mid, 2 (vdd - mid) / 63"),
        ("reading_taps_mv", [1e3 * tap * vref_scale for tap in ladder_table.reading_taps()],
         f"the ladder table scaled by vref at this corner ({1e3 * bench.vref:.2f} mV at the operating point) "
         f"over {1e3 * ladder_table.REFERENCE_VOLTAGE:g} mV"),
        *[(key, flatten(law_values[key]), law_comments[key[4]] + scaled) for key in LAW_KEYS],
        ("reference_mv", [found["reference"]] * 2,
         f"simulated in range 0, polarity 0, above the idle hold, by a zero-drift solve to "
         f"{1e3 * REFERENCE_TOLERANCE:g} mV a period, with polarity 1 taken as polarity 0"),
        ("baseline_mv", [found["idle"]["hold_mv"]] * 6,
         "simulated idle hold in range 0, polarity 0, with the other ranges and polarity taken as the same"),
        ("cmp_offset_mv", [CMP_OFFSET_MV], "assumed"),
        ("settle_up_ns", [1e9 * settle_up],
         "simulated, the slowest of the pilot P solves' drift slopes at the settled hold"),
        ("settle_down_ns", [1e9 * settle_down], "computed, the 100 fF hold capacitor times its 2 Mohm bleed, "
                                                "with cscale and rscale"),
        ("slicer_offset_mv", SLICER_OFFSET_MV, "assumed, the specification's limit, data even, data odd, "
                                               "error even, error odd"),
        ("noise_mv", [NOISE_MV], "assumed"),
        ("jitter_ps", [JITTER_PS], "assumed"),
        ("detector_noise_mv", [DETECTOR_NOISE_MV], "assumed"),
    ]
    write_params(path, entries, f"generated by {command}, do not edit", required)
    summary["cpu_seconds"] = sum(cpu.values())
    return summary


def report(summary, out=sys.stdout):
    """The characterisation's figures as name = value lines."""
    found = summary["detector"]
    figures = {key: summary[key] for key in ("ctle_dc_gain_db", "ctle_boost_db", "short_h1_h0", "mid_v", "vref_v",
                                             "threshold_step_mv", "coupling_tau_ns", "settle_up_ns",
                                             "settle_down_ns", "short_tail_pct", "long_tail_pct", "24db_tail_pct")}
    figures |= {"baseline_mv": found["idle"]["hold_mv"], "reference_mv": found["reference"],
                "detector_runs": summary["detector_runs"]}
    figures |= {f"pilot_p_{peak:g}_mv": reading for peak, reading in found["pilot_p"]}
    figures |= {f"pilot_d_{peak:g}_p{pol}_mv": reading for pol, points in found["pilot_d"].items()
                for peak, reading in points}
    for letter, (a, b) in summary["law_fits"].items():
        figures |= {f"law_{letter}_reading_scale": a, f"law_{letter}_peak_scale": b}
    figures |= {f"cpu_seconds_{name.replace(' ', '_')}": value for name, value in summary["cpu"].items()}
    figures["cpu_seconds"] = summary["cpu_seconds"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laokeen.characterise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder")
    parser.add_argument("--out", type=Path, help="params file, by default params.txt in the run folder")
    args = parser.parse_args(argv)
    header, netlist, folder, corner, vdd = corners.bench_setup(args.corner, args.folder, "characterise", LEAVES)
    out = args.out or Path(folder) / "params.txt"
    command = "python -m laokeen.characterise " + " ".join(argv if argv is not None else sys.argv[1:])
    summary = characterise(Bench(header, netlist, Path(folder), corner, vdd), out, command.strip())
    report(summary)


if __name__ == "__main__":
    sys.exit(main())
