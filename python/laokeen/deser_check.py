"""Bit order, wrong bits and timing margins of the deserialiser words at ck2g."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from laokeen.measure import crossings
from laokeen.waves import read_all

SETUP_REQUIRED = 60e-12
HOLD_REQUIRED = 30e-12
SAMPLE_DELAY = 100e-12
START = 1.2e-9
MINIMUM_WORDS = 4
STREAMS = ("deven", "dodd", "eeven", "eodd")
OUTPUTS = tuple(f"d{k}" for k in range(8)) + tuple(f"e{k}" for k in range(8))


def load(path):
    """Every column of a wrdata file, with v(name) read as name."""
    vectors = read_all(path)
    return {name[2:-1] if name.startswith("v(") else name: values for name, values in vectors.items()}


def level(time, signal, at, threshold):
    return (np.interp(at, time, signal) > threshold).astype(int)


def sent(waves, threshold, even, odd):
    """The stream's bits in time order: even after each rising edge of ck, odd after each falling edge."""
    time = waves["time"]
    rising = crossings(time, waves["ck"], threshold, "rise")
    falling = crossings(time, waves["ck"], threshold, "fall")
    rising = rising[rising + SAMPLE_DELAY < time[-1]]
    falling = falling[falling + SAMPLE_DELAY < time[-1]]
    times = np.concatenate([rising, falling]) + SAMPLE_DELAY
    bits = np.concatenate([level(time, waves[even], rising + SAMPLE_DELAY, threshold),
                           level(time, waves[odd], falling + SAMPLE_DELAY, threshold)])
    order = np.argsort(times)
    return times[order], bits[order]


def check(waves, start=START):
    """Align the words with the bits sent, and time every output change against ck2g."""
    missing = [name for name in ("time", "vdd_deser", "ck", "ck2g", *STREAMS, *OUTPUTS) if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    threshold = float(np.median(waves["vdd_deser"])) / 2
    if not threshold > 0:
        raise ValueError("no supply in the waveforms")

    edges = crossings(time, waves["ck2g"], threshold, "rise")
    edges = edges[(edges > start) & (edges + HOLD_REQUIRED < time[-1])]
    if len(edges) < MINIMUM_WORDS:
        raise ValueError(f"{len(edges)} rising edges of ck2g after {start * 1e9:g} ns, {MINIMUM_WORDS} needed")

    data_times, data_bits = sent(waves, threshold, "deven", "dodd")
    _, error_bits = sent(waves, threshold, "eeven", "eodd")
    data_words = np.array([level(time, waves[f"d{k}"], edges, threshold) for k in range(8)]).T
    error_words = np.array([level(time, waves[f"e{k}"], edges, threshold) for k in range(8)]).T

    # word boundary with the fewest wrong bits, the same for data and error
    last = len(data_bits) - 8 * len(edges)
    if last < 0:
        raise ValueError("fewer bits sent than the words hold")
    best = None
    for first in range(last + 1):
        index = first + 8 * np.arange(len(edges))[:, None] + np.arange(8)[None, :]
        wrong = int(np.sum(data_words != data_bits[index]) + np.sum(error_words != error_bits[index]))
        if best is None or wrong < best[0]:
            best = (wrong, first)
    wrong, first = best
    latency = edges[0] - (data_times[first + 7] - SAMPLE_DELAY)

    # output changes around each rising edge
    changes = np.sort(np.concatenate([crossings(time, waves[name], threshold, edge) for name in OUTPUTS
                                      for edge in ("rise", "fall")]))
    setup = hold = np.inf
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if len(before):
            setup = min(setup, edge - before[-1])
        if len(after):
            hold = min(hold, after[0] - edge)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise ValueError("no output changes around ck2g")
    return {"wrong_bits": wrong, "bits": 16 * len(edges), "words": len(edges),
            "setup_ps": setup * 1e12, "hold_ps": hold * 1e12,
            "setup_margin_ps": (setup - SETUP_REQUIRED) * 1e12, "hold_margin_ps": (hold - HOLD_REQUIRED) * 1e12,
            "latency_ps": latency * 1e12, "boundary": first % 8}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files, relative to SIGNOFF_DIR where it is set")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    for name in args.files:
        results[Path(name).stem] = check(load(folder / name))

    for stem, figures in results.items():
        prefix = f"{stem}_" if len(results) > 1 else ""
        for key in ("wrong_bits", "bits", "setup_margin_ps", "hold_margin_ps", "latency_ps", "boundary"):
            print(f"{prefix}{key} = {figures[key]:g}")
    if len(results) > 1:
        print(f"wrong_bits = {sum(figures['wrong_bits'] for figures in results.values())}")
        print(f"bits = {sum(figures['bits'] for figures in results.values())}")
        print(f"setup_margin_ps = {min(figures['setup_margin_ps'] for figures in results.values()):g}")
        print(f"hold_margin_ps = {min(figures['hold_margin_ps'] for figures in results.values()):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
