"""Eye opening against sampling phase of the trained long-channel lane, from the schematic and from the model."""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import log_ndtr

from laokeen import characterise, measure, modelrun, tx, waves
from laokeen.characterise import T0, UI

PHASES = measure.MIN_PHASES
APERTURE = 0.125
SPAN = 1.0
FIRST_SYMBOL = 12
PRBS_PERIOD = 127
RATE_LIMIT = 1e-12
EYE_TOLERANCE = 0.01
WIDTH_TOLERANCE = 0.01
CORNERS = {index: name for name, index in characterise.CORNER_INDEX.items()}
SLICER_INPUT = ("v(xlane.xafe.outp)", "v(xlane.xafe.outn)")
DECK_TITLE = re.compile(r"\* whole lane, long channel, prbs7, pre (-?\d+)/32, post (-?\d+)/32, "
                        r"interpolator code (\d+), threshold code (\d+)")
CODES = ("tap_pre", "tap_post", "pi_code", "threshold_code")


class LaneRun(NamedTuple):
    folder: Path
    corner: str
    codes: dict
    params: dict
    model: dict
    time: np.ndarray
    vdiff: np.ndarray


# opening against phase

def _checked(name, values, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected a 1-D array of at least {least} finite values")
    return array


def opening(time, wave, symbols, delays, first, last, launch=T0, ui=UI):
    """Inner opening at each delay after launch, from point samples of symbols first to last (both included).

    Symbol k is sampled at launch + k ui + delay. The opening is the lowest +1 sample less the highest -1
    sample, so a closed eye gives a negative opening.
    """
    time = _checked("time", time)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time: not strictly increasing")
    wave = _checked("wave", wave)
    if wave.size != time.size:
        raise ValueError(f"wave: {wave.size} samples against {time.size} of time")
    delays = _checked("delays", delays, 1)
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or not np.all(np.abs(symbols) == 1):
        raise ValueError("symbols: expected a 1-D array of +1 and -1")
    if not 0 <= first <= last < symbols.size:
        raise ValueError(f"first, last: {first}, {last} outside 0 to {symbols.size - 1}")
    window = symbols[first:last + 1]
    ones = window > 0
    if ones.all() or not ones.any():
        raise ValueError("symbols: the window needs both +1 and -1 symbols")

    instants = launch + np.arange(first, last + 1)[None, :] * ui + delays[:, None]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"samples from {instants.min():.4g} to {instants.max():.4g} s fall outside the waveform "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    samples = np.interp(instants.ravel(), time, wave).reshape(instants.shape)
    return samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)


def held(values, phases=PHASES, aperture=APERTURE):
    """Each point held to the least value within the aperture (in UI) around it, as measure.eye holds the opening."""
    values = _checked("values", values)
    half = int(round(aperture * phases / 2))
    padded = np.pad(values, half, mode="edge")
    return np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1).min(axis=1)


def crossings(delays, values, at, level=0.0):
    """Delays either side of the point nearest at where values fall to level, linearly interpolated."""
    delays = _checked("delays", delays)
    values = _checked("values", values)
    if values.size != delays.size or np.any(np.diff(delays) <= 0):
        raise ValueError("delays: must rise and match the values in length")
    centre = int(np.argmin(np.abs(delays - at)))
    if values[centre] <= level:
        raise ValueError(f"the opening at {at:.4g} is {values[centre]:.4g}, not above {level:.4g}")
    below = np.flatnonzero(values <= level)
    left, right = below[below < centre], below[below > centre]
    if left.size == 0 or right.size == 0:
        raise ValueError("the opening stays above the level at an end of the scan")

    def between(inner, outer):
        share = (values[inner] - level) / (values[inner] - values[outer])
        return delays[inner] + share * (delays[outer] - delays[inner])

    return float(between(left[-1] + 1, left[-1])), float(between(right[0] - 1, right[0]))


# the model's eye from its pulse

def prbs_levels(pre, post):
    """Symbols of one PRBS7 period and the FIR's levels with the pattern repeating."""
    symbols = tx.pattern("prbs7", PRBS_PERIOD)
    levels = tx.fir([symbols[-1], *symbols, symbols[0]], pre, post)[1:-1]
    return np.array(symbols, dtype=float), np.array(levels)


def pattern_values(pulse, dt, levels, delays, ui=UI):
    """Noiseless y of every symbol of a repeating pattern at each delay after its launch, one row a delay.

    The pulse is taken as linear between its samples and zero past its end, and it is folded over the
    pattern's period, as the model folds it.
    """
    pulse = _checked("pulse", pulse)
    levels = _checked("levels", levels)
    delays = _checked("delays", delays, 1)
    if not dt > 0:
        raise ValueError(f"dt: must be positive, got {dt}")
    count = levels.size
    length = count * ui
    span = (pulse.size - 1) * dt
    if span > length:
        raise ValueError(f"the pulse ({span:.4g} s) is longer than the pattern's period ({length:.4g} s)")
    axis = dt * np.arange(pulse.size)

    # fold[d, r] = p(r ui + d), taken modulo the period
    offsets = (np.arange(count)[None, :] * ui + delays[:, None]) % length
    fold = np.interp(offsets, axis, pulse, right=0.0)

    # y[d, k] = sum over j of level[j] fold[d, (k - j) mod count]
    index = (np.arange(count)[:, None] - np.arange(count)[None, :]) % count
    return np.einsum("j,dkj->dk", levels, fold[:, index])


def pattern_opening(values, symbols):
    ones = np.asarray(symbols) > 0
    return values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1)


def error_rate(values, slopes, symbols, offsets, noise, jitter):
    """log10 of the estimated data error rate at each delay, over the symbols and the data slicers' offsets.

    y at each decision carries Gaussian noise of noise volts rms and the sampling instant Gaussian jitter of
    jitter seconds rms, taken through the local slope, and the slicers decide y + offset against zero.
    """
    values = np.asarray(values, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if values.ndim != 2 or slopes.shape != values.shape or not np.all(np.isfinite(values)) \
            or not np.all(np.isfinite(slopes)):
        raise ValueError("values, slopes: expected two finite 2-D arrays of the same shape")
    signs = np.asarray(symbols, dtype=float)
    if signs.shape != (values.shape[1],) or not np.all(np.abs(signs) == 1):
        raise ValueError("symbols: one +1 or -1 for each column of values")
    if not len(offsets) or noise < 0 or jitter < 0 or noise == 0 and jitter == 0:
        raise ValueError("offsets, noise, jitter: need offsets and some noise or jitter")
    sigma = np.hypot(noise, jitter * slopes)
    sigma = np.where(sigma > 0, sigma, np.finfo(float).tiny)
    logs = [log_ndtr(-signs * (values + offset) / sigma) for offset in offsets]
    logs = np.concatenate(logs, axis=1)
    return (np.logaddexp.reduce(logs, axis=1) - math.log(logs.shape[1])) / math.log(10)


# lane run folders

def read_run(folder):
    """Codes, params, the model's figures and the slicer-input waveform kept in a lane bench's run folder."""
    folder = Path(folder)
    deck = folder / "lane.sp"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck}: no lane deck (run python -m laokeen.lane --folder {folder})")
    title = deck.read_text().splitlines()[:1]
    found = DECK_TITLE.fullmatch(title[0].strip()) if title else None
    if not found:
        raise ValueError(f"{deck}: first line is not the lane deck's title")
    codes = dict(zip(CODES, map(int, found.groups())))

    log = folder / "model" / "train_long.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no training log of the model")
    # the log's first line is the command
    text = log.read_text().split("\n", 1)
    model = modelrun.parse(text[1] if len(text) > 1 else "",
                           modelrun.FIGURES + modelrun.EYE_FIGURES + ("sample_offset_ps",))
    for name, value in codes.items():
        if model[name] != value:
            raise ValueError(f"{folder}: the deck has {name} {value}, the model's log {model[name]:g}")

    params = characterise.read_params(folder / "params.txt", characterise.params_keys(["long"]))
    index = int(params["corner_index"][0])
    if index not in CORNERS:
        raise ValueError(f"{folder}: corner index {index} is not a known corner")

    data = waves.read_wrdata(folder / "lane.txt", ["time", *SLICER_INPUT])
    return LaneRun(folder, CORNERS[index], codes, params, model, data["time"],
                   data[SLICER_INPUT[0]] - data[SLICER_INPUT[1]])


def locked_delay(params, code):
    """Delay after launch of the data decision that the interpolator code gives, nearest the pulse's peak.

    Also returns the offset from the peak, which the model prints as sample_offset_ps.
    """
    if not 0 <= code < len(params["pi_delay_ps"]):
        raise ValueError(f"interpolator code {code} is outside the params' table")
    dt = 1e-12 * params["pulse_dt_ps"][0]
    peak = dt * int(np.argmax(params["pulse_long"]))
    edge = 1e-12 * (params["pi_delay_ps"][code] + params["sample_delay_ps"][0])
    offset = characterise.miss(edge - T0, peak)
    return peak + offset, offset


def analyse(run, phases=PHASES, span=SPAN):
    """Openings and the model's error-rate estimate over span UI either side of the locked phase."""
    params = run.params
    locked, offset = locked_delay(params, run.codes["pi_code"])
    if abs(1e12 * offset - run.model["sample_offset_ps"]) > 0.02:
        raise ValueError(f"{run.folder}: the code's offset from the peak is {1e12 * offset:.2f} ps, "
                         f"the model's log says {run.model['sample_offset_ps']:.2f} ps")
    phase = np.arange(-span * phases, span * phases + 1) / phases
    delays = locked + phase * UI

    # schematic
    last = int((run.time[-1] - T0 - delays[-1]) / UI)
    symbols = tx.pattern("prbs7", last + 1)
    schematic = opening(run.time, run.vdiff, symbols, delays, FIRST_SYMBOL, last)

    # model, its slope by central difference for the jitter
    dt = 1e-12 * params["pulse_dt_ps"][0]
    pattern, levels = prbs_levels(run.codes["tap_pre"], run.codes["tap_post"])
    values = pattern_values(params["pulse_long"], dt, levels, delays)
    step = UI / phases / 4
    slopes = (pattern_values(params["pulse_long"], dt, levels, delays + step)
              - pattern_values(params["pulse_long"], dt, levels, delays - step)) / (2 * step)
    model = pattern_opening(values, pattern)
    rate = error_rate(values, slopes, pattern, [1e-3 * value for value in params["slicer_offset_mv"][:2]],
                      1e-3 * params["noise_mv"][0], 1e-12 * params["jitter_ps"][0])

    figures = {**run.codes, "locked_delay_ps": 1e12 * locked, "locked_from_peak_ps": 1e12 * offset,
               "schematic_symbols": last + 1 - FIRST_SYMBOL, "model_symbols": PRBS_PERIOD}
    centre = int(span * phases)
    for source, values_of in (("schematic", schematic), ("model", model)):
        # a closed eye at the locked phase has no width, as measure.eye gives it
        left = right = 0.0
        if values_of[centre] > 0:
            left, right = crossings(phase, values_of, 0.0)
        figures |= {f"{source}_locked_mvppd": 1e3 * values_of[centre],
                    f"{source}_locked_aperture_mvppd": 1e3 * held(values_of, phases)[centre],
                    f"{source}_best_mvppd": 1e3 * values_of.max(),
                    f"{source}_best_phase_ui": float(phase[np.argmax(values_of)]),
                    f"{source}_left_ui": left, f"{source}_right_ui": right, f"{source}_width_ui": right - left}

    # the binary's own eye, on a grid offset from this one
    height = 1e3 * held(model, phases).max()
    if abs(height - run.model["eye_height_mvppd"]) > EYE_TOLERANCE * run.model["eye_height_mvppd"] or \
            abs(figures["model_width_ui"] - run.model["eye_width_ui"]) > WIDTH_TOLERANCE:
        raise ValueError(f"{run.folder}: the model's pulse gives {height:.1f} mVppd and "
                         f"{figures['model_width_ui']:.3f} UI, the binary printed "
                         f"{run.model['eye_height_mvppd']:.1f} mVppd and {run.model['eye_width_ui']:.3f} UI")

    limit = math.log10(RATE_LIMIT)
    left = right = 0.0
    if rate[centre] <= limit:
        left, right = crossings(phase, limit - rate, 0.0)
    figures |= {"model_rate_left_ui": left, "model_rate_right_ui": right, "model_rate_width_ui": right - left}
    figures["model_log10_rate_locked"] = float(rate[centre])
    curves = {"phase": phase, "schematic": schematic, "model": model, "log10_rate": rate}
    return figures, curves


# plot

def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, len(results), figsize=(4.6 * len(results), 5.6), dpi=80, sharex=True, sharey="row",
                                   squeeze=False, gridspec_kw={"height_ratios": [3, 2]})
    for column, (run, figures, curves) in enumerate(results):
        top, bottom = axes[0, column], axes[1, column]
        phase = curves["phase"]
        top.plot(phase, 1e3 * curves["schematic"], color="tab:blue", linewidth=1.2,
                 label=f"schematic, {run.folder}")
        top.plot(phase, 1e3 * curves["model"], color="tab:orange", linewidth=1.2, linestyle="--",
                 label="model, same codes")
        top.axhline(0, color="black", linewidth=0.5)
        top.set_ylim(bottom=-60)
        top.set_ylabel("inner opening (mVppd)")
        top.set_title(f"{run.corner}: pre {run.codes['tap_pre']}/32, post {run.codes['tap_post']}/32, "
                      f"code {run.codes['pi_code']}", fontsize=9)
        top.legend(fontsize=7, loc="lower center")

        bottom.plot(phase, curves["log10_rate"], color="tab:orange", linewidth=1.2, label="model estimate")
        bottom.axhline(math.log10(RATE_LIMIT), color="gray", linewidth=0.6, linestyle=":",
                       label=f"{RATE_LIMIT:.0e}")
        bottom.legend(fontsize=7, loc="lower center")
        bottom.set_ylim(-30, 0)
        bottom.set_ylabel("model log10 error rate")
        bottom.set_xlabel("sampling phase from the locked phase (UI)")
        for axis in (top, bottom):
            axis.axvline(0, color="tab:red", linewidth=0.8)
            axis.grid(True, linewidth=0.3)
            axis.set_xlim(phase[0], phase[-1])
            axis.set_xticks(np.arange(-1, 1.01, 0.5))
    params = results[0][0].params
    figure.suptitle(
        "Long channel at the trained codes, inner opening from point samples. Red: the locked phase\n"
        "Schematic: slicer input of the lane transient in the run folder named. "
        "Model: characterised pulse, same codes, no noise\n"
        f"Error rate: model estimate over one PRBS7 period with {params['noise_mv'][0]:g} mV rms noise, "
        f"{params['jitter_ps'][0]:g} ps rms jitter and ±{abs(params['slicer_offset_mv'][0]):g} mV slicer offset, "
        "no bits simulated", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, action="append", required=True, help="lane bench run folder")
    parser.add_argument("--plot", type=Path, help="margin plot PNG")
    args = parser.parse_args(argv)
    results = []
    for folder in args.run:
        run = read_run(folder)
        figures, curves = analyse(run)
        results.append((run, figures, curves))
        for name, value in figures.items():
            print(f"{run.corner}_{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, results)


if __name__ == "__main__":
    sys.exit(main())
