"""Event traces of the model (+trace=FILE) and the training and clock-recovery plots made from them."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from laokeen import modelrun

ROOT = modelrun.ROOT
PERIOD = 64

PATTERNS = ("idle", "pilot_p", "pilot_d", "prbs7")
STATES = ("bias", "idle", "baseline", "reference", "post", "pre", "post_check", "rp_check", "prbs", "level",
          "scan", "walk", "settle", "lock_check", "locked")
CAUSES = ("none", "timeout", "baseline_low", "baseline_high", "level_low", "rp_low")
CORNERS = ("tt", "ss", "ff", "other")


class TraceError(ValueError):
    pass


def _integer(low, high):
    def convert(text):
        if not text.lstrip("-").isdigit():
            raise ValueError(f"{text!r} is not an integer")
        value = int(text)
        if not low <= value <= high:
            raise ValueError(f"{value} is outside {low} to {high}")
        return value
    return convert


def _word(names):
    def convert(text):
        if text not in names:
            raise ValueError(f"{text!r} is not one of {', '.join(names)}")
        return text
    return convert


FIELDS = {
    "release": {},
    "request": {"mode": _word(PATTERNS), "pre": _integer(0, 4), "post": _integer(-11, 6)},
    "reading": {"pattern": _word(PATTERNS), "range": _integer(0, 2), "polarity": _integer(0, 1),
                "reference": _integer(0, 1), "code": _integer(0, PERIOD - 1)},
    "state": {"name": _word(STATES)},
    "pi": {"code": _integer(0, PERIOD - 1)},
    "threshold": {"code": _integer(0, PERIOD - 1)},
    "trained": {},
    "locked": {},
    "fail": {"cause": _word(CAUSES)},
    "stop": {},
}


@dataclass(frozen=True)
class Event:
    time_ns: float
    name: str
    fields: dict


def parse(text):
    """Events of a trace, in order.

    Every line is `TIME EVENT NAME=VALUE ...`, with TIME in ns of simulation time at the ck1g rising
    edge where the event was seen (within one cycle of it), and exactly the fields below:

    | Event | Fields | Meaning |
    |---|---|---|
    | release | | rst_n rises |
    | request | mode, pre, post | back-channel strobe, mode as a pattern name, pre magnitude 0..4, post -11..+6 |
    | reading | pattern, range, polarity, reference, code | completed detector reading: last requested pattern, final range, SAR code |
    | state | name | sequencer state (status register field), also its value at the first edge |
    | pi | code | interpolator code applied by the model, also its value at the first edge |
    | threshold | code | error-threshold code (lad_th), also its value at the first edge |
    | trained, locked | | the flag rises |
    | fail | cause | fail rises, with the cause |
    | stop | | the run stops counting and reads the registers |

    Patterns are idle, pilot_p, pilot_d and prbs7. Raises TraceError on an empty trace, an unknown
    event, a missing, extra, repeated or out-of-range field, or a time that is not a number or goes back.
    """
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 2:
            raise TraceError(f"line {number} has no time and event: {line!r}")
        try:
            time_ns = float(words[0])
        except ValueError:
            raise TraceError(f"line {number}: the time {words[0]!r} is not a number") from None
        if not math.isfinite(time_ns) or (events and time_ns < events[-1].time_ns):
            raise TraceError(f"line {number}: the time {words[0]} is not finite or goes back")
        name = words[1]
        if name not in FIELDS:
            raise TraceError(f"line {number}: unknown event {name!r}")
        fields = {}
        for item in words[2:]:
            key, equals, value = item.partition("=")
            if not equals or key not in FIELDS[name] or key in fields:
                raise TraceError(f"line {number}: {item!r} is not a field of {name}, or is given twice")
            try:
                fields[key] = FIELDS[name][key](value)
            except ValueError as error:
                raise TraceError(f"line {number}: {key}: {error}") from None
        missing = [key for key in FIELDS[name] if key not in fields]
        if missing:
            raise TraceError(f"line {number}: {name} has no {', '.join(missing)}")
        events.append(Event(time_ns, name, fields))
    if not events:
        raise TraceError("the trace holds no events")
    return events


def read(path):
    return parse(Path(path).read_text())


def select(events, name):
    return [event for event in events if event.name == name]


def first_time(events, name):
    """Time of the first event of that name; raises when there is none."""
    found = select(events, name)
    if not found:
        raise TraceError(f"the trace has no {name} event")
    return found[0].time_ns


def unwrap(codes, period=PERIOD):
    """Codes made continuous by taking every change the nearer way round the period.

    A change of exactly half the period has no nearer way and raises.
    """
    codes = list(codes)
    if not codes:
        return []
    result = [codes[0]]
    for previous, code in zip(codes, codes[1:]):
        step = (code - previous) % period
        if 2 * step == period:
            raise TraceError(f"the code moves from {previous} to {code}, half the period, so its direction is unknown")
        result.append(result[-1] + (step if 2 * step < period else step - period))
    return result


def code_path(events, period=PERIOD):
    """Times and unwrapped interpolator codes of every pi event."""
    changes = select(events, "pi")
    if not changes:
        raise TraceError("the trace has no pi event")
    return [event.time_ns for event in changes], unwrap([event.fields["code"] for event in changes], period)


def ns_per_step(times, codes):
    """Least-squares time per code step over the points given, negative when the code falls."""
    if len(times) != len(codes) or len(times) < 3:
        raise TraceError(f"a slope needs at least 3 points, got {len(times)} times and {len(codes)} codes")
    count = len(times)
    mean_time = sum(times) / count
    mean_code = sum(codes) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    slope = sum((time - mean_time) * (code - mean_code) for time, code in zip(times, codes)) / spread
    if slope == 0.0:
        raise TraceError("the code does not move, so it has no time per step")
    return 1.0 / slope


def drift_after_lock(events):
    """Time per step of the interpolator code from lock to the end, and the code changes it is fitted to."""
    lock = first_time(events, "locked")
    times, codes = code_path(events)
    after = [(time, code) for time, code in zip(times, codes) if time >= lock]
    if len(after) < 3:
        raise TraceError(f"{len(after)} code changes after lock are too few to measure a drift")
    return ns_per_step([time for time, _ in after], [code for _, code in after]), after


def expected_ns_per_step(ppm, ui_ps):
    """Time per step for the sampling clock to follow a partner ppm faster, with 64 steps in 2 UI.

    A faster partner moves the data earlier, so the code falls and the result is negative.
    """
    if ppm == 0:
        raise ValueError("at 0 ppm the code has no drift")
    step_ps = 2.0 * ui_ps / PERIOD
    return -step_ps / (ppm * 1.0e-6 * 1.0e3)


def phases(events, end_ns):
    """(start, end, state) of every sequencer state up to end_ns."""
    changes = select(events, "state")
    spans = []
    for index, event in enumerate(changes):
        if event.time_ns >= end_ns:
            break
        stop = changes[index + 1].time_ns if index + 1 < len(changes) else end_ns
        spans.append((event.time_ns, min(stop, end_ns), event.fields["name"]))
    return spans


def steps(times, values, end):
    """Points of a step plot that holds each value until the next change and the last until end."""
    xs, ys = [], []
    for index, (time, value) in enumerate(zip(times, values)):
        xs += [time, times[index + 1] if index + 1 < len(times) else end]
        ys += [value, value]
    return xs, ys


def params_value(path, key):
    """First value of a key of a params file."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == key and not line.startswith("#"):
            if len(words) < 3:
                raise TraceError(f"{path}: {key} has no value")
            return float(words[2])
    raise TraceError(f"{path} has no {key}")


def corner_name(path):
    index = int(params_value(path, "corner_index"))
    if not 0 <= index < len(CORNERS):
        raise TraceError(f"{path}: corner_index {index} is not 0 to 3")
    return CORNERS[index]


# plots

SHORT_NAMES = {"baseline": "base", "reference": "ref", "post_check": "post chk", "rp_check": "rP",
               "lock_check": "lock chk", "settle": "settle"}
MARKERS = {"idle": ("o", "0.5"), "pilot_p": ("^", "tab:blue"), "pilot_d": ("v", "tab:orange"), "prbs7": ("s", "tab:green")}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 6.5, "axes.titlesize": 7, "legend.fontsize": 5.5, "lines.linewidth": 1.0})
    return pyplot


def _shade(axes, spans, origin, label_axis=None):
    for index, (start, stop, name) in enumerate(spans):
        if index % 2:
            for axis in axes:
                axis.axvspan((start - origin) / 1.0e3, (stop - origin) / 1.0e3, color="0.92", lw=0)
        # names go across wide states and upright over narrow ones, and the shortest get none
        if label_axis is not None and stop - start > 150.0:
            across = stop - start > 900.0
            label_axis.text((start + stop - 2 * origin) / 2.0e3, 1.02, SHORT_NAMES.get(name, name),
                            transform=label_axis.get_xaxis_transform(), ha="center", va="bottom",
                            rotation=0 if across else 90, fontsize=6)


def plot_training(events, path, title, command):
    """Readings, taps and codes from reset to lock, over the sequencer's states."""
    pyplot = _pyplot()
    origin = first_time(events, "release")
    end = first_time(events, "locked")
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(6, 4), dpi=80,
                                                    gridspec_kw={"height_ratios": [2.2, 1.2, 1.4]})
    _shade((top, middle, bottom), phases(events, end), origin, top)

    def micro(time):
        return (time - origin) / 1.0e3

    readings = [event for event in select(events, "reading") if event.time_ns <= end]
    for pattern in PATTERNS:
        picked = [event for event in readings if event.fields["pattern"] == pattern and not event.fields["reference"]]
        if picked:
            marker, colour = MARKERS[pattern]
            top.plot([micro(event.time_ns) for event in picked], [event.fields["code"] for event in picked],
                     marker, color=colour, ms=3, label=pattern)
    references = [event for event in readings if event.fields["reference"]]
    if references:
        top.plot([micro(event.time_ns) for event in references], [event.fields["code"] for event in references],
                 "D", color="tab:purple", ms=3, label="reference")
    top.set_ylim(0, 64)
    top.set_ylabel("reading code")
    top.legend(loc="lower right", ncol=5, handletextpad=0.2, columnspacing=0.8)

    requests = [event for event in select(events, "request") if event.time_ns <= end]
    times = [micro(event.time_ns) for event in requests]
    middle.plot(*steps(times, [-event.fields["pre"] for event in requests], micro(end)), color="tab:red",
                label="pre = 32 c_pre")
    middle.plot(*steps(times, [event.fields["post"] for event in requests], micro(end)), color="tab:brown",
                label="post = 32 c_post")
    middle.set_ylabel("tap code")
    middle.set_ylim(-12, 3)
    middle.legend(loc="lower left", ncol=2)

    times, codes = code_path(events)
    kept = [(micro(time), code) for time, code in zip(times, codes) if time <= end]
    bottom.plot(*steps([time for time, _ in kept], [code for _, code in kept], micro(end)), color="black",
                label="interpolator, unwrapped")
    changes = [event for event in select(events, "threshold") if event.time_ns <= end]
    bottom.plot(*steps([micro(event.time_ns) for event in changes], [event.fields["code"] for event in changes],
                       micro(end)), color="tab:cyan", label="threshold")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from reset release (us)")
    bottom.set_xlim(0, micro(end) * 1.01)
    bottom.legend(loc="upper left", ncol=2)

    figure.suptitle(title, fontsize=7.5)
    figure.text(0.5, 0.005, command, ha="center", va="bottom", fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 0.99), h_pad=0.3)
    figure.savefig(path)
    pyplot.close(figure)


def plot_cdr(events, path, title, command, ppm, ui_ps):
    """Unwrapped interpolator code from reset to the end of the run, with the expected drift from lock."""
    pyplot = _pyplot()
    origin = first_time(events, "release")
    lock = first_time(events, "locked")
    end = first_time(events, "stop")
    times, codes = code_path(events)
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=80)

    def micro(time):
        return (time - origin) / 1.0e3

    measured, _ = drift_after_lock(events)
    axis.plot(*steps([micro(time) for time in times], codes, micro(end)), color="black",
              label=f"model, after lock one step every {abs(measured):.3f} ns")
    expected = expected_ns_per_step(ppm, ui_ps)
    at_lock = [code for time, code in zip(times, codes) if time <= lock][-1]
    axis.plot([micro(lock), micro(end)], [at_lock, at_lock + (end - lock) / expected], "--", color="tab:red",
              label=f"expected, one step every {abs(expected):.3f} ns")
    low, high = min(codes), max(codes)
    for wrap in range(PERIOD * math.floor(low / PERIOD), high + 1, PERIOD):
        if low < wrap <= high:
            axis.axhline(wrap - 0.5, color="0.7", lw=0.6, ls=":")
    axis.axvline(micro(lock), color="tab:green", lw=0.8, label=f"locked at {micro(lock):.3f} us")
    axis.set_xlabel("time from reset release (us)")
    axis.set_ylabel("interpolator code, unwrapped (dotted: 63 to 0)")
    axis.set_xlim(0, micro(end))
    axis.legend(loc="lower left")
    axis.set_title(title)
    figure.text(0.5, 0.005, command, ha="center", va="bottom", fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


# runs

def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def trace_run(folder, name, values, binary):
    """Runs the binary with +trace=NAME.trace in folder; returns figures, events and the command as shown."""
    folder = Path(folder)
    values = dict(values, trace=f"{name}.trace")
    trace_file = folder / f"{name}.trace"
    if trace_file.exists():
        trace_file.unlink()
    figures = modelrun.run(folder, name, values, binary=binary)
    shown = {key: _shown(value) if key == "params" else value for key, value in values.items()}
    command = " ".join([Path(binary).name, *modelrun.plusargs(shown)])
    return figures, read(trace_file), command


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training trace and CDR drift plots from the model.")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_tt.params")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "doc")
    parser.add_argument("--binary", type=Path, default=modelrun.BINARY)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "trace")
    parser.add_argument("--channel", default="long")
    parser.add_argument("--ppm", type=float, default=200.0)
    parser.add_argument("--bits", type=int, default=50000, help="bits after lock in the ppm run")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    corner = corner_name(args.params)
    ui_ps = params_value(args.params, "ui_ps")
    args.out_dir.mkdir(parents=True, exist_ok=True)
    common = {"params": args.params, "channel": args.channel, "seed": args.seed}
    made = []

    figures, events, command = trace_run(args.folder, "training", dict(common, bits=1000), args.binary)
    if not figures["locked"]:
        raise TraceError(f"training run did not lock: {args.folder / 'training.log'}")
    plot_training(events, args.out_dir / "training_trace.png",
                  f"Training, {args.channel} channel (model, {corner} params)", command)
    made.append(("training", figures, events))

    ppm_text = f"{args.ppm:g}"
    figures, events, command = trace_run(args.folder, "cdr", dict(common, ppm=ppm_text, bits=args.bits), args.binary)
    if not figures["locked"]:
        raise TraceError(f"ppm run did not lock: {args.folder / 'cdr.log'}")
    plot_cdr(events, args.out_dir / f"cdr_{ppm_text}ppm.png",
             f"Interpolator code at {args.ppm:+g} ppm, {args.channel} channel (model, {corner} params)",
             command, args.ppm, ui_ps)
    made.append(("cdr", figures, events))

    for name, figures, events in made:
        lock = first_time(events, "locked") - first_time(events, "release")
        print(f"{name}: lock_time_us = {lock / 1.0e3:.4f} (printed {figures['lock_time_us']:.4f}), "
              f"tap_pre = {figures['tap_pre']:.0f}, tap_post = {figures['tap_post']:.0f}, "
              f"pi_code = {figures['pi_code']:.0f}, threshold_code = {figures['threshold_code']:.0f}, "
              f"rp_code = {figures['rp_code']:.0f} range {figures['rp_range']:.0f}, "
              f"bits = {figures['bits']:.0f}, errors = {figures['errors']:.0f}, slips = {figures['slips']:.0f}, "
              f"readings = {len(select(events, 'reading'))}, requests = {len(select(events, 'request'))}, "
              f"cpu_seconds = {figures['cpu_seconds']:.2f}")
    measured, after = drift_after_lock(made[-1][2])
    print(f"cdr: ns_per_step after lock = {measured:.3f} (expected {expected_ns_per_step(args.ppm, ui_ps):.3f}), "
          f"code changes after lock = {len(after)}, unwrapped travel = {after[-1][1] - after[0][1]}")


if __name__ == "__main__":
    sys.exit(main())
