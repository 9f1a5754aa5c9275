"""Bench transmitter of the link partner: PRBS7, pilot patterns, 3-tap FIR and PWL sources."""

import argparse
import re
import sys
from pathlib import Path

UI = 62.5e-12
EDGE_2080 = 15e-12
T0 = 100e-12
AMPLITUDE = 0.225
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 200e-15

PRE_RANGE = (-4, 0)
POST_RANGE = (-11, 6)
TAP_STEPS = 32

PILOT_PERIOD = 32
PATTERNS = ("idle", "pilot_p", "pilot_d", "prbs7")

LINE_LENGTH = 120


def prbs7(count, seed=0x7F):
    """PRBS7 from x^7 + x^6 + 1: each output bit is the feedback bit, so b[n] = b[n-6] ^ b[n-7]."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= 0x7F:
        raise ValueError(f"prbs7 seed must be a nonzero 7-bit integer, got {seed!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"prbs7 count must be a non-negative integer, got {count!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern(name, count):
    """Symbols in {-1, 0, +1} of a named bench pattern, where 0 is the idle level."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"pattern length must be a positive integer, got {count!r}")

    if name == "idle":
        return [0] * count
    if name == "pilot_p":
        period = [1] + [0] * 15 + [-1] + [0] * 15
    elif name == "pilot_d":
        period = [-1, 1] + [0] * 30
    elif name == "prbs7":
        return [2 * bit - 1 for bit in prbs7(count)]
    else:
        raise ValueError(f"unknown pattern {name!r}, expected one of {', '.join(PATTERNS)}")
    return [period[n % PILOT_PERIOD] for n in range(count)]


def check_taps(pre, post):
    for label, code, (low, high) in (("pre", pre, PRE_RANGE), ("post", post, POST_RANGE)):
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"{label}-cursor code must be an integer in 32nds, got {code!r}")
        if not low <= code <= high:
            raise ValueError(f"{label}-cursor code {code}/32 outside {low}/32 to {high}/32")


def fir(symbols, pre, post):
    """Output levels in units of full swing, y[n] = c(-1)*x[n+1] + c0*x[n] + c(+1)*x[n-1].

    Symbols beyond either end of the list are taken as idle.
    """
    check_taps(pre, post)
    symbols = list(symbols)
    if not symbols:
        raise ValueError("fir needs at least one symbol")
    for symbol in symbols:
        if isinstance(symbol, bool) or symbol not in (-1, 0, 1):
            raise ValueError(f"symbol {symbol!r} is not -1, 0 or +1")

    main = TAP_STEPS - abs(pre) - abs(post)
    padded = [0] + symbols + [0]
    return [(pre * padded[n + 2] + main * padded[n + 1] + post * padded[n]) / TAP_STEPS
            for n in range(len(symbols))]


def waveform(levels, ui=UI, t0=T0, edge_2080=EDGE_2080, amplitude=AMPLITUDE):
    """PWL points (time, launched differential volts) of a level sequence.

    Symbol n holds amplitude*levels[n] over [t0 + n*ui, t0 + (n + 1)*ui], and each change is a
    linear ramp centred on the boundary. A linear ramp spends 60% of its length between 20% and
    80%, so the full ramp is edge_2080/0.6.
    """
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("waveform needs at least one level")
    ramp = edge_2080 / 0.6
    if not 0 < ramp < ui:
        raise ValueError(f"full ramp {ramp:.4g} s must be positive and shorter than the UI")
    if t0 - ramp / 2 <= 0:
        raise ValueError(f"t0 {t0:.4g} s leaves no idle time before the first ramp")

    points = [(0.0, 0.0)]
    previous = 0.0
    for n, level in enumerate(levels):
        if level == previous:
            continue
        boundary = t0 + n * ui
        points.append((boundary - ramp / 2, amplitude * previous))
        points.append((boundary + ramp / 2, amplitude * level))
        previous = level
    return points


def pwl_lines(points, scale):
    pairs = [f"{time * 1e12:.4f}".rstrip("0").rstrip(".") + "p " + f"{scale * volts + 0.0:.10g}"
             for time, volts in points]
    lines = []
    line = "+"
    for pair in pairs:
        if len(line) + len(pair) + 1 > LINE_LENGTH:
            lines.append(line)
            line = "+"
        line += " " + pair
    lines.append(line + ")")
    return lines


def subcircuit(name, levels, ui=UI, t0=T0, edge_2080=EDGE_2080, amplitude=AMPLITUDE, title=None):
    """Text of `.subckt NAME txp txn`: per side a PWL EMF, 50 ohm and the 200 fF pad."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name or ""):
        raise ValueError(f"subcircuit name {name!r} is not a plain SPICE identifier")
    points = waveform(levels, ui=ui, t0=t0, edge_2080=edge_2080, amplitude=amplitude)

    # each side launches half the differential voltage into its matched 50 ohm leg, so its
    # open-circuit EMF is the full differential voltage, in antiphase about 0 V
    lines = [f"* {title}"] if title else []
    lines.append(f".subckt {name} txp txn")
    lines += ["vemfp emfp 0 pwl("] + pwl_lines(points, 1.0)
    lines += ["vemfn emfn 0 pwl("] + pwl_lines(points, -1.0)
    lines += source_and_pads() + [f".ends {name}"]
    return "\n".join(lines) + "\n"


def source_and_pads():
    """Source resistors from emfp and emfn to the pads, and the pad capacitors."""
    return [f"rsrcp emfp txp {SOURCE_RESISTANCE:g}",
            f"rsrcn emfn txn {SOURCE_RESISTANCE:g}",
            f"cpadp txp 0 {PAD_CAPACITANCE * 1e15:g}f",
            f"cpadn txn 0 {PAD_CAPACITANCE * 1e15:g}f"]


def parse_symbols(text):
    """A comma list of -1, 0 and 1 (or +1), where 0 is idle."""
    fields = [field.strip() for field in text.split(",")]
    if not text.strip() or any(field not in ("-1", "0", "1", "+1") for field in fields):
        raise ValueError(f"symbols must be a comma list of -1, 0 and 1, got {text!r}")
    return [int(field) for field in fields]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m laokeen.tx",
        description="Write the bench transmitter as an ngspice subcircuit.",
        epilog="A symbol list that starts with -1 is given as --symbols=-1,1,0.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pattern", choices=PATTERNS)
    source.add_argument("--symbols", type=parse_symbols, help="comma list of -1, 0 (idle) and 1")
    parser.add_argument("--bits", type=int, help="pattern length in UI")
    parser.add_argument("--pre", type=int, default=0, help="pre-cursor code in 32nds")
    parser.add_argument("--post", type=int, default=0, help="post-cursor code in 32nds")
    parser.add_argument("--t0", type=float, default=T0, help="start of the first symbol in s")
    parser.add_argument("--name", default="bench_tx")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    if args.pattern and args.bits is None:
        parser.error("--pattern needs --bits")
    if args.symbols and args.bits is not None:
        parser.error("--bits applies to --pattern only")

    try:
        symbols = args.symbols or pattern(args.pattern, args.bits)
        levels = fir(symbols, args.pre, args.post)
        source = args.pattern or "symbols"
        title = f"bench tx, {source}, {len(symbols)} UI, pre {args.pre}/32, post {args.post}/32"
        text = subcircuit(args.name, levels, t0=args.t0, title=title)
    except ValueError as error:
        parser.error(str(error))
    args.out.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
