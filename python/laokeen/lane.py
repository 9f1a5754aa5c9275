"""Lane bench: the model trained at this corner, then the whole transistor lane over the long channel at its codes."""

import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

from laokeen import characterise, corners, ladder_table, measure, modelrun, picode, pisweep, tx, waves
from laokeen.characterise import (LEAVES, ROOT, SUPPLIES, T0, UI, Bench, channel, cpu_seconds, cursors, miss,
                                  spice_level, supplies, training_ports)

BIT_RATE = 1 / UI
LEVELS = ["rx_afe", "rx_clk", "rx_deser", "rx_lane"]
COUNTED = ["ctle", "slicers", "training", "pi", "clkbuf", "deser", "bias"]
COMPARED_BITS = 136
# words are read from this long after the first eye centre, past the deserialiser's start-up
FIRST_WORD = 1.5e-9
# at 4 ps the eye height, eye width and energy stayed within 0.2% of the 2 ps run at tt, ss and ff
STEP = 4e-12
APERTURE = 0.125
MODEL_BITS = 20000
MODEL_SEED = 1
SOURCE_STEP_ITERATIONS = 500
# the model trains on the long channel alone, so the other channels' pulses are not simulated
CHANNELS = ("long",)

stage = functools.partial(characterise.stage, prefix="lane")


# tap choice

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


# the whole lane

def transmitter(name, levels):
    """tx.subcircuit with each EMF a behavioural source through the same PWL points.

    A PWL source sets a breakpoint at every corner, and after each one ngspice restarted from a step under 0.5 ps,
    which gave the lane transient about a quarter of its time points. A behavioural source sets none.
    """
    # pwl() carries its last slope on past the last point, so a flat segment ends it
    points = tx.waveform(levels, t0=T0)
    points.append((points[-1][0] + UI, points[-1][1]))
    lines = [f".subckt {name} txp txn"]
    for side, sign in (("p", 1.0), ("n", -1.0)):
        pairs = [f"{time:.10g}, {sign * volts + 0.0:.10g}" for time, volts in points]
        rows = [", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
        lines.append(f"bemf{side} emf{side} 0 v=pwl(time, " + ",\n+ ".join(rows) + ")")
    lines += tx.source_and_pads() + [f".ends {name}"]
    return "\n".join(lines) + "\n"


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
        transmitter("bench_tx", levels),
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
        "* with the clocks held at the rails, source stepping ran out of its 50 iterations a step at ss with",
        "* every wire load doubled and of 200 at tt on the revised ladder, and the transient fallback failed",
        "* too, so each step gets 500",
        "* plain newton failed here before source stepping and took half of the operating point's CPU, so it",
        "* is skipped",
        f".option itl2={SOURCE_STEP_ITERATIONS} noopiter",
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
    axes.set_title(f"long channel, {corner}, schematic, logic's codes: {1e3 * found.height:.0f} mVppd, {found.width:.2f} UI",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def train(bench, params, binary=modelrun.BINARY):
    """Codes and eye that the logic finds on the model over the long channel, with this corner's params."""
    found = modelrun.run(bench.folder / "model", "train_long",
                         {"params": params, "channel": "long", "eye": 1, "bits": MODEL_BITS, "seed": MODEL_SEED}, binary)
    if found["trained"] != 1 or found["locked"] != 1 or found["fail"] != 0:
        raise RuntimeError(f"the model did not train and lock on the long channel (trained {found['trained']:g}, "
                           f"locked {found['locked']:g}, fail {found['fail']:g})")
    codes = {}
    for name in ("tap_pre", "tap_post", "pi_code", "threshold_code"):
        if found[name] != round(found[name]):
            raise ValueError(f"the model's {name} {found[name]:g} is not a whole code")
        codes[name] = int(round(found[name]))
    tx.check_taps(codes["tap_pre"], codes["tap_post"])
    picode.controls(codes["pi_code"])
    training_ports(codes["threshold_code"])
    return codes, found


def run(bench, plot=None, binary=modelrun.BINARY):
    figures = {}
    start = cpu_seconds()

    params = bench.folder / "params.txt"
    summary = characterise.characterise(bench, params, f"the lane bench at {bench.corner}", channels=CHANNELS)
    figures |= {key: summary[key] for key in ("ctle_dc_gain_db", "ctle_boost_db")}
    time_long, response_long = summary["pulses"]["long"][:2]
    h_long, _ = cursors(time_long, response_long)
    figures |= {f"long_h{k}_mv".replace("-", "m"): 1e3 * value for k, value in h_long.items()}
    delays = summary["delays"]

    with stage("model training"):
        codes, model = train(bench, params, binary)
    pre, post, code, threshold = (codes[name] for name in ("tap_pre", "tap_post", "pi_code", "threshold_code"))
    figures |= {**codes, "model_rp_mv": model["rp_mv"], "model_lock_time_us": model["lock_time_us"],
                "model_eye_height_mvppd": model["eye_height_mvppd"], "model_eye_width_ui": model["eye_width_ui"]}

    # zero forcing and the clock-path sweep, printed for comparison only
    zf_pre, zf_post = zero_forcing(h_long)
    zf_shaped = equalised(time_long, response_long, zf_pre, zf_post)
    zf_centre, _ = predicted_centre(time_long, zf_shaped)
    sweep_code = min(delays, key=lambda each: abs(miss(delays[each], T0 + zf_centre)))
    zf_level = float(np.interp(T0 + zf_centre, time_long, zf_shaped))
    figures |= {"zf_pre": zf_pre, "zf_post": zf_post, "sweep_pi_code": sweep_code,
                "zf_threshold_code": threshold_code(zf_level, bench.vdd, bench.mid)}

    # where the logic's codes sample
    shaped = equalised(time_long, response_long, pre, post)
    centre, predicted = predicted_centre(time_long, shaped)
    figures |= {"phase_miss_ps": 1e12 * miss(delays[code], T0 + centre), "predicted_eye_mvppd": 1e3 * predicted,
                "plus_one_level_mv": 1e3 * float(np.interp(T0 + centre, time_long, shaped)), "mid_v": bench.mid,
                "threshold_tap_mv": 1e3 * ladder_table.threshold_taps(bench.vdd, bench.mid)[threshold]}

    # lane transient
    first_word = T0 + centre + FIRST_WORD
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
    latency, spread = deser_latency(edges[edges > first_word], lag, T0 + centre + miss(delays[code], T0 + centre))
    figures |= {"deser_latency_ps": 1e12 * latency, "deser_latency_spread_ps": 1e12 * spread}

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
    figures["model_eye_error_pct"] = model_error(model["eye_height_mvppd"], 1e3 * found.height)
    if plot:
        plot_eye(plot, time, vdiff, T0 + centre - 2 * UI, first, last, found, bench.corner)

    # energy
    window = (T0 + centre + first * UI, time[-1])
    total, powers = measure.energy_per_bit(time, {group: data[f"i(v{group})"] for group in COUNTED},
                                           bench.vdd, *window, BIT_RATE)
    figures["energy_pj_per_bit"] = total
    figures |= {f"power_{group}_mw": value for group, value in powers.items()}

    cpu = cpu_seconds() - start
    figures |= {f"cpu_seconds_{name.replace(' ', '_')}": value for name, value in summary["cpu"].items()}
    figures |= {"cpu_seconds_characterisation": summary["cpu_seconds"], "cpu_seconds_model": model["cpu_seconds"],
                "cpu_seconds": cpu, "cpu_seconds_lane": bench.cpu["lane"],
                "cpu_seconds_per_bit": cpu / bits, "cpu_seconds_lane_per_bit": bench.cpu["lane"] / bits}
    return figures


def deser_latency(edges, lag, start, period=127):
    """Mean and spread of the time from the decision of each word's last bit to the ck2g edge that presents it.

    The bit at position 7 of the word read at edges[w] is received bit 8w + 7, which was sent as PRBS symbol
    8w + 7 + lag and decided at start + (8w + 7 + lag) UI, taken modulo one PRBS period because the
    deserialiser's latency is far shorter.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges: expected at least two rising edges in increasing order")
    last = 8 * np.arange(edges.size) + 7 + int(lag)
    latency = (edges - start - last * UI) % (period * UI)
    return float(latency.mean()), float(np.ptp(latency))


def model_error(model_mvppd, transistor_mvppd):
    """Percentage by which the model's eye height misses the transistors', against an open transistor eye."""
    model_mvppd, transistor_mvppd = float(model_mvppd), float(transistor_mvppd)
    if not (math.isfinite(model_mvppd) and math.isfinite(transistor_mvppd)):
        raise ValueError(f"eye heights {model_mvppd} and {transistor_mvppd} mVppd must be finite")
    if transistor_mvppd <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor_mvppd:.3g} mVppd), so no agreement can be taken")
    return 100 * abs(model_mvppd - transistor_mvppd) / transistor_mvppd


def standalone(corner, folder):
    return corners.standalone(corner, folder, LEAVES)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--plot", type=Path, help="eye diagram PNG")
    parser.add_argument("--model", type=Path, default=modelrun.BINARY, help="model binary")
    args = parser.parse_args(argv)
    header, netlist, folder, corner, vdd = corners.bench_setup(args.corner, args.folder, "lane", LEAVES)
    figures = run(Bench(header, netlist, Path(folder), corner, vdd), args.plot, args.model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
