"""Lane bench: front-end characterisation, tap and phase choice, and the whole transistor lane over the long channel."""

import argparse
import contextlib
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from laokeen import corners, ladder_table, measure, ngspice, picode, pisweep, tx, waves

ROOT = Path(__file__).resolve().parents[2]
UI = 62.5e-12
BIT_RATE = 1 / UI
T0 = 100e-12
LEAVES = ["rx_term", "ctle", "bias", "slicer", "pi", "clkbuf", "latch", "div2", "deser_inv", "pkdet", "cmp", "ladder"]
LEVELS = ["rx_afe", "rx_clk", "rx_deser", "rx_lane"]
SUPPLIES = {"term": "vdd_term", "bias": "vdd_bias", "ctle": "vdd_ctle", "slicers": "vdd_slc", "training": "vdd_pk",
            "pi": "vdd_pi", "clkbuf": "vdd_ckb", "deser": "vdd_des"}
COUNTED = ["ctle", "slicers", "training", "pi", "clkbuf", "deser", "bias"]
THRESHOLD_CODES = 64
COMPARED_BITS = 136
DESER_LATENCY = 1.5e-9
STEP = 2e-12
SWEEP_STRIDE = 4
APERTURE = 0.125


@dataclass
class Bench:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    cpu: dict = field(default_factory=dict)
    mid: float = 0.0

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
def stage(name, out=sys.stderr):
    """Names a stage as it starts and gives its ngspice CPU seconds when it ends, so a long run shows progress."""
    print(f"lane: {name} ...", file=out, flush=True)
    start = cpu_seconds()
    yield
    print(f"lane: {name} done, {cpu_seconds() - start:.0f} CPU s", file=out, flush=True)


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
    held = ["0"] * 8
    reading = ["0"] * 6
    threshold = ["vdd_pk" if threshold_code >> bit & 1 else "0" for bit in range(6)]
    return " ".join([*held, "pk_q", *reading, *threshold])


def afe_instance(name, ck="0", ckb="0", threshold_code=0):
    return (f"{name} padp padn {ck} {ckb} deven dodd eeven eodd vbn_pi vbn_pk vref vdd_bias "
            f"{training_ports(threshold_code)} vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk 0 rx_afe")


def front_end(channel_name):
    """Channel, coupling capacitors and the front end with its slicers held in precharge."""
    return "\n".join([
        f"xch txp txn chp chn {channel_name}",
        "cacp chp padp 100n",
        "cacn chn padn 100n",
        afe_instance("xafe"),
        "cload_pk_q pk_q 0 {1f*cscale}",
        supplies()])


# pulse response and tap choice

def pulse(bench, channel_name, stop=4e-9):
    name = f"pulse_{channel_name}"
    source = tx.subcircuit("bench_tx", tx.fir([1] + [0] * 8, 0, 0), t0=T0)
    text = "\n".join([
        f"* front-end pulse response, {channel_name}",
        bench.includes(spice_level("rx_afe"), channel(channel_name)),
        source,
        "xtx txp txn bench_tx",
        front_end(channel_name),
        f".tran 1p {stop:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(xafe.outp) v(xafe.outn) v(xafe.mid)", ".endc", ".end"])
    bench.ngspice(name, text)
    data = waves.read_wrdata(bench.folder / f"{name}.txt", ["time", "v(xafe.outp)", "v(xafe.outn)", "v(xafe.mid)"])
    vdiff = data["v(xafe.outp)"] - data["v(xafe.outn)"]
    bench.mid = float(data["v(xafe.mid)"][0])
    return data["time"], vdiff - vdiff[0]


def cursors(time, response, span=(-2, 3)):
    """Cursors h(k) of a pulse response at its peak phase, and the peak time relative to the launch."""
    peak = int(np.argmax(response))
    if response[peak] <= 0 or abs(response.min()) > response[peak]:
        raise RuntimeError("the front-end pulse response has no positive main cursor")
    at = time[peak]
    values = {k: float(np.interp(at + k * UI, time, response)) for k in range(span[0], span[1] + 1)}
    return values, at - T0


def zero_forcing(h):
    """3-tap codes (32nds) that null the first pre- and post-cursor, rounded and clipped to the transmitter's ranges."""
    matrix = np.array([[h[0], h[-2]], [h[2], h[0]]])
    pre, post = np.linalg.solve(matrix, -np.array([h[-1], h[1]]))
    scale = 1 + abs(pre) + abs(post)
    pre_code = int(np.clip(round(32 * pre / scale), tx.PRE_RANGE[0], tx.PRE_RANGE[1]))
    post_code = int(np.clip(round(32 * post / scale), tx.POST_RANGE[0], tx.POST_RANGE[1]))
    return pre_code, post_code


def equalised(time, response, pre, post):
    """Pulse response behind the FIR, by superposition of the measured pulse."""
    main = 32 - abs(pre) - abs(post)
    shifted = lambda k: np.interp(time - k * UI, time, response, left=0.0, right=response[-1])
    return (pre * shifted(-1) + main * shifted(0) + post * shifted(1)) / 32


def predicted_centre(time, response):
    """Delay after launch of the largest peak-distortion opening of an equalised pulse."""
    candidates = time[(time > time[np.argmax(response)] - UI / 2) & (time < time[np.argmax(response)] + UI / 2)]
    best, best_opening = None, -math.inf
    for at in candidates:
        others = [abs(np.interp(at + k * UI, time, response)) for k in range(-4, 12) if k]
        opening = np.interp(at, time, response) - sum(others)
        if opening > best_opening:
            best, best_opening = at, opening
    return best - T0, 2 * best_opening


def threshold_code(level, vdd, mid):
    """Error-threshold code whose nominal tap lies nearest a +1 level, all in volts."""
    if not 0 < mid < vdd:
        raise ValueError(f"mid {mid} V is not between 0 and vdd {vdd} V")
    taps = ladder_table.threshold_taps(vdd, mid)
    return min(range(len(taps)), key=lambda code: abs(taps[code] - level))


# front-end ac response

def ctle_ac(bench):
    text = "\n".join([
        "* ctle ac response with its slicer load",
        bench.includes(spice_level("rx_afe")),
        "vinp srcp 0 dc 0 ac 0.5",
        "vinn srcn 0 dc 0 ac -0.5",
        "rsp srcp chp 50",
        "rsn srcn chn 50",
        "cacp chp padp 100n",
        "cacn chn padn 100n",
        afe_instance("xafe"),
        "cload_pk_q pk_q 0 {1f*cscale}",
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


# interpolator code

def miss(delay, centre):
    """Signed distance of a ck rising edge from the eye centre, modulo one UI."""
    return (delay - centre + UI / 2) % UI - UI / 2


def interpolate(measured, stride, period=pisweep.PERIOD):
    """Delay of every code from the delays of every stride-th code, interpolated along the advancing phase."""
    delays = {}
    for code in sorted(measured):
        following = measured[(code + stride) % picode.CODES]
        advance = (following - measured[code]) % period
        if not 0 < advance < period / 4:
            raise RuntimeError(f"interpolator phase does not advance between codes {code} and {code + stride}")
        for offset in range(stride):
            delays[code + offset] = measured[code] + advance * offset / stride
    return delays


def choose_code(bench, centre):
    """Sweep every fourth code on the transistor clock path, then pick the code nearest the eye centre."""
    swept = list(range(0, picode.CODES, SWEEP_STRIDE))
    results = pisweep.run_codes(bench.header, bench.netlist, spice_level("rx_clk"), swept, bench.folder / "pisweep",
                                step=STEP, bias_cell=True)
    delays = interpolate({code: result["delay"] for code, result in zip(swept, results)}, SWEEP_STRIDE)
    code = min(delays, key=lambda each: abs(miss(delays[each], centre)))
    return code, miss(delays[code], centre)


# the whole lane

def lane_deck(bench, bits, pre, post, code, threshold_code, stop):
    levels = tx.fir(tx.pattern("prbs7", bits), pre, post)
    q, si, sq = picode.controls(code)
    controls = ["vdd_pi" if bit else "0" for bit in q]
    ports = " ".join(["padp padn ip in qp qn", *controls, "vdd_pi" if si else "0", "vdd_pi" if sq else "0",
                      *[f"d{k}" for k in range(8)], *[f"e{k}" for k in range(8)], "ck2g vdd_bias",
                      training_ports(threshold_code), *SUPPLIES.values(), "0"])
    vectors = ["v(xlane.xafe.outp)", "v(xlane.xafe.outn)", "v(ck2g)", *[f"v(d{k})" for k in range(8)],
               *[f"v(e{k})" for k in range(8)], *[f"i(v{group})" for group in SUPPLIES]]
    text = "\n".join([
        f"* whole lane, long channel, prbs7, pre {pre}/32, post {post}/32, interpolator code {code}, "
        f"threshold code {threshold_code}",
        bench.includes(*(spice_level(level) for level in LEVELS), channel("ch_long")),
        tx.subcircuit("bench_tx", levels, t0=T0),
        "xtx txp txn bench_tx",
        "xch txp txn chp chn ch_long",
        "cacp chp padp 100n",
        "cacn chn padn 100n",
        f"xlane {ports} rx_lane",
        pisweep.bench_clock_sources(),
        supplies(),
        *[f"cload_d{k} d{k} 0 {{1f*cscale}}" for k in range(8)],
        *[f"cload_e{k} e{k} 0 {{1f*cscale}}" for k in range(8)],
        "cload_ck2g ck2g 0 {2f*cscale}",
        "cload_pk_q pk_q 0 {1f*cscale}",
        "* with no clock the buffer idles at mid-rail, where the operating point of the whole lane does not",
        "* converge, so ck and ckb start from opposite rails and the buffer takes over at the first step",
        ".ic v(xlane.ck)=0 v(xlane.ckb)={vdd}",
        f".tran {STEP:.3g} {stop:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata lane.txt {' '.join(vectors)}", ".endc", ".end"])
    return text, vectors


def plot_eye(path, time, vdiff, start, first, last, found, corner):
    """Eye at the slicer input, two UI wide, centred on the widest opening."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    centre = start + (found.lag + found.phase) * UI
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    for k in range(first, last):
        inside = (time >= centre + (k - 1) * UI) & (time <= centre + (k + 1) * UI)
        axes.plot(1e12 * (time[inside] - centre - k * UI), 1e3 * vdiff[inside], color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"long channel, {corner}, schematic: {1e3 * found.height:.0f} mVppd in a {APERTURE:g} UI aperture, {found.width:.2f} UI")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def run(bench, plot=None):
    figures = {}
    start = cpu_seconds()

    with stage("characterisation"):
        dc_gain, boost = ctle_ac(bench)
        figures |= {"ctle_dc_gain_db": dc_gain, "ctle_boost_db": boost}
        time_short, response_short = pulse(bench, "ch_short")
        h_short, _ = cursors(time_short, response_short)
        figures["short_h1_h0"] = h_short[1] / h_short[0]
        time_long, response_long = pulse(bench, "ch_long")
        h_long, _ = cursors(time_long, response_long)
        figures |= {f"long_h{k}_mv".replace("-", "m"): 1e3 * value for k, value in h_long.items()}

    # taps and phase
    pre, post = zero_forcing(h_long)
    shaped = equalised(time_long, response_long, pre, post)
    centre, predicted = predicted_centre(time_long, shaped)
    with stage("interpolator sweep"):
        code, error = choose_code(bench, T0 + centre)
    figures |= {"tap_pre": pre, "tap_post": post, "pi_code": code, "phase_miss_ps": 1e12 * error,
                "predicted_eye_mvppd": 1e3 * predicted}

    # error threshold at the equalised +1 level, which stands in for dLev until the logic adapts it
    level = float(np.interp(T0 + centre, time_long, shaped))
    threshold = threshold_code(level, bench.vdd, bench.mid)
    figures |= {"plus_one_level_mv": 1e3 * level, "mid_v": bench.mid, "threshold_code": threshold,
                "threshold_tap_mv": 1e3 * ladder_table.threshold_taps(bench.vdd, bench.mid)[threshold]}

    # lane transient
    first_word = T0 + centre + DESER_LATENCY
    stop = first_word + (COMPARED_BITS + 8) * UI
    bits = int(math.ceil((stop - T0) / UI)) + 4
    text, vectors = lane_deck(bench, bits, pre, post, code, threshold, stop)
    with stage(f"lane transient, {bits} bits"):
        bench.ngspice("lane", text)
    data = waves.read_wrdata(bench.folder / "lane.txt", ["time", *vectors])
    time = data["time"]

    # bits
    words = measure.sample_words(time, data["v(ck2g)"], [data[f"v(d{k})"] for k in range(8)], bench.vdd)
    edges = measure.crossings(time, data["v(ck2g)"], bench.vdd / 2, "rise")
    received = measure.serialise(words[edges > first_word])
    sent_period = np.array(tx.prbs7(127))
    errors, compared, lag = measure.compare_prbs(received, sent_period, COMPARED_BITS)
    figures |= {"errors": errors, "bits": compared, "bits_simulated": bits}

    # error slicers against the threshold tap
    error_words = measure.sample_words(time, data["v(ck2g)"], [data[f"v(e{k})"] for k in range(8)], bench.vdd)
    error_bits = measure.serialise(error_words[edges > first_word])
    sent = sent_period[(np.arange(error_bits.size) + lag) % sent_period.size]
    on_ones, on_zeros = measure.error_shares(sent, error_bits)
    figures |= {"error_high_on_ones": on_ones, "error_high_on_zeros": on_zeros}

    # eye at the slicer input
    symbols = np.array(tx.pattern("prbs7", bits), dtype=float)
    vdiff = data["v(xlane.xafe.outp)"] - data["v(xlane.xafe.outn)"]
    first = 12
    last = int((time[-1] - T0 - centre) / UI) - 3
    # the slicers kick their input back as they fire, so the height is the least opening within an aperture
    found = measure.eye(time, vdiff, symbols, UI, T0 + centre - 2 * UI, first, last, 3, aperture=APERTURE)
    figures |= {"eye_height_mvppd": 1e3 * found.height, "eye_width_ui": found.width}
    if plot:
        plot_eye(plot, time, vdiff, T0 + centre - 2 * UI, first, last, found, bench.corner)

    # energy
    window = (T0 + centre + first * UI, time[-1])
    total, powers = measure.energy_per_bit(time, {group: data[f"i(v{group})"] for group in COUNTED},
                                           bench.vdd, *window, BIT_RATE)
    figures["energy_pj_per_bit"] = total
    figures |= {f"power_{group}_mw": value for group, value in powers.items()}

    cpu = cpu_seconds() - start
    figures |= {"cpu_seconds": cpu, "cpu_seconds_lane": bench.cpu["lane"],
                "cpu_seconds_per_bit": cpu / bits, "cpu_seconds_lane_per_bit": bench.cpu["lane"] / bits}
    return figures


def standalone(corner, folder):
    return corners.standalone(corner, folder, LEAVES)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--plot", type=Path, help="eye diagram PNG")
    args = parser.parse_args(argv)
    given = corners.from_signoff()
    if given:
        header, netlist, folder, corner, vdd = given
    else:
        corner = args.corner
        folder = args.folder or ROOT / "build" / "lane" / corner
        header, netlist, vdd = standalone(corner, folder)
    figures = run(Bench(header, netlist, folder, corner, vdd), args.plot)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
