"""Writes rtl/rx_ctrl_pkg.sv, the decode tables of rx_ctrl, from the ladder and detector tables."""

import argparse
import math
import sys
from pathlib import Path

from laokeen import ladder_table, pkdet_table
from laokeen import law_decode as decode

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_OUT = ROOT / "rtl" / "rx_ctrl_pkg.sv"
COMMAND = "python -m laokeen.rtl_tables"

MV_FRACTION_BITS = 4
SLOPE_FRACTION_BITS = 12
CENTRE_BITS = 13
READING_BITS = 13
PEAK_BITS = 16
SLOPE_BITS = 16
LAW_INDEX_BITS = 3
SCALE_BITS = 16


def fixed(value, fraction_bits):
    return int(math.floor(value * (1 << fraction_bits) + 0.5))


def code_centres(taps=None):
    """Centre of every code below the top one, in 1/16 mV of tap."""
    taps = ladder_table.reading_taps() if taps is None else list(taps)
    if len(taps) != ladder_table.CODES:
        raise ValueError(f"{len(taps)} reading taps, expected {ladder_table.CODES}")
    centres = [fixed(1e3 * decode.code_centre(code, taps), MV_FRACTION_BITS) for code in range(len(taps) - 1)]
    limit = 1 << (CENTRE_BITS - 1)
    if any(not -limit <= centre < limit for centre in centres):
        raise ValueError(f"a code centre does not fit {CENTRE_BITS} signed bits")
    if any(b <= a for a, b in zip(centres, centres[1:])):
        raise ValueError("code centres do not rise with the code")
    return centres


def padded_law(law, count):
    """The law's points, extended along its last segment to count points, since the decode extrapolates there."""
    points = sorted((float(peak), float(reading)) for peak, reading in law)
    if len(points) < 2 or points[0] != (0.0, 0.0):
        raise ValueError("a law needs at least two points and must start at (0, 0)")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ValueError("the law does not rise monotonically")
    if len(points) > count:
        raise ValueError(f"a law of {len(points)} points does not fit {count}")
    (p1, r1), (p2, r2) = points[-2], points[-1]
    while len(points) < count:
        points.append((points[-1][0] + p2 - p1, points[-1][1] + r2 - r1))
    return points


def law_table(law, count):
    """Readings and peaks in 1/16 mV, and each segment's slope (peak over reading) in 1/4096."""
    points = padded_law(law, count)
    readings = [fixed(reading, MV_FRACTION_BITS) for _, reading in points]
    peaks = [fixed(peak, MV_FRACTION_BITS) for peak, _ in points]
    slopes = [0] + [fixed((p2 - p1) / (r2 - r1), SLOPE_FRACTION_BITS)
                    for (p1, r1), (p2, r2) in zip(points, points[1:])]
    if any(b <= a for a, b in zip(readings, readings[1:])):
        raise ValueError("law readings do not rise after rounding to 1/16 mV")
    if max(readings) >= 1 << READING_BITS or max(peaks) >= 1 << PEAK_BITS:
        raise ValueError("a law point does not fit its field")
    if max(slopes) >= 1 << SLOPE_BITS:
        raise ValueError(f"a law slope of {max(slopes) / (1 << SLOPE_FRACTION_BITS):.2f} does not fit")
    return readings, peaks, slopes


def reference_peaks(table=pkdet_table):
    """Peak that the tt law gives for the reference's own tt reading, in 1/16 mV, per polarity."""
    law = table.LAW
    return [fixed(decode.invert(law[(table.REFERENCE_RANGE, pol)], table.REFERENCE[(table.REFERENCE_RANGE, pol)]),
                  MV_FRACTION_BITS) for pol in decode.POLARITIES]


def scale_window():
    """Lowest and highest reference scale accepted, in 1/4096, the decode's own window."""
    low, high = (fixed(bound, SLOPE_FRACTION_BITS) for bound in decode.SCALE_WINDOW)
    if not 0 < low < 1 << SLOPE_FRACTION_BITS < high < 1 << SCALE_BITS:
        raise ValueError(f"scale window {decode.SCALE_WINDOW} does not bracket 1 within {SCALE_BITS} bits")
    return low, high


def case_function(name, result, select, entries, comment=None):
    width, signed = result
    kind = f"logic signed [{width - 1}:0]" if signed else f"logic [{width - 1}:0]"
    select_width, select_name = select
    lines = [f"  // {comment}"] if comment else []
    lines += [f"  function automatic {kind} {name}(logic [{select_width - 1}:0] {select_name});",
              f"    unique case ({select_name})"]
    for index, value in entries:
        sign = "-" if value < 0 else ""
        literal = f"{sign}{width}'{'s' if signed else ''}d{abs(value)}"
        lines.append(f"      {select_width}'d{index}: {name} = {literal};")
    default = f"{width}'{'s' if signed else ''}d0"
    lines += [f"      default: {name} = {default};", "    endcase", "  endfunction", ""]
    return lines


def render(table=pkdet_table, taps=None):
    if table.REFERENCE_RANGE not in decode.RANGES:
        raise ValueError(f"reference range {table.REFERENCE_RANGE!r} is not a detector range")
    missing = [(rng, pol) for rng in decode.RANGES for pol in decode.POLARITIES if (rng, pol) not in table.LAW]
    if missing:
        raise ValueError(f"no law for range and polarity {missing}")
    count = 1 << LAW_INDEX_BITS
    centres = code_centres(taps)
    laws = {(rng, pol): law_table(table.LAW[(rng, pol)], count) for rng in decode.RANGES for pol in decode.POLARITIES}
    references = reference_peaks(table)
    low, high = scale_window()

    lines = [f"// Generated by {COMMAND} from laokeen.ladder_table and laokeen.pkdet_table ({table.CORNER} law). "
             "Do not edit.", "", "package rx_ctrl_pkg;", "",
             f"  localparam int unsigned SlopeFraction = {SLOPE_FRACTION_BITS};",
             f"  localparam int unsigned LawPoints = {count};",
             f"  localparam logic [1:0] ReferenceRange = 2'd{table.REFERENCE_RANGE};", "",
             "  // reference scales accepted, both bounds included, in 1/4096",
             f"  localparam logic [{SCALE_BITS - 1}:0] ScaleLow = {SCALE_BITS}'d{low};",
             f"  localparam logic [{SCALE_BITS - 1}:0] ScaleHigh = {SCALE_BITS}'d{high};", ""]
    lines += case_function("code_centre", (CENTRE_BITS, True), (6, "code"), enumerate(centres),
                           "centre of a reading code's step, 1/16 mV of tap")

    def law_entries(part):
        for rng in decode.RANGES:
            for pol in decode.POLARITIES:
                for index, value in enumerate(laws[(rng, pol)][part]):
                    yield (rng << (LAW_INDEX_BITS + 1)) | (pol << LAW_INDEX_BITS) | index, value

    select = (LAW_INDEX_BITS + 3, "point")
    lines += case_function("law_reading", (READING_BITS, False), select, law_entries(0),
                           "tt law of pilot P by {range, polarity, point}, 1/16 mV")
    lines += case_function("law_peak", (PEAK_BITS, False), select, law_entries(1))
    lines += case_function("law_slope", (SLOPE_BITS, False), select, law_entries(2),
                           "peak over reading from the point before, 1/4096")
    lines += case_function("reference_peak", (PEAK_BITS, False), (1, "polarity"), enumerate(references),
                           "peak of the reference's tt reading, 1/16 mV")
    lines[-1:] = ["endpackage", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    args = parser.parse_args(argv)
    args.out.write_text(render())
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
