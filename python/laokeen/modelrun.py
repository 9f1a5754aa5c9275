"""Runs the real-number model binary for one case and reads its `name = value` figures."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "Vmodel_top"
SOURCES = ("rtl", "model")

FIGURES = ("trained", "locked", "fail", "lock_time_us", "tap_pre", "tap_post", "pi_code", "threshold_code",
           "rp_mv", "rp_code", "rp_range", "status", "bits", "errors", "slips")
EYE_FIGURES = ("eye_height_mvppd", "eye_width_ui")

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILURE = re.compile(r"%Error|%Fatal|Assertion failed|\$stop")


class ModelError(RuntimeError):
    """The model ran but gave no usable result. log holds its output."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


def parse(text, expected=FIGURES):
    """Figures of one run's output, as floats; nan only where the model printed nan.

    Raises on an assertion or error line, on an `=` line that is not `name = number`, on a
    figure printed twice, and on an expected figure that is missing.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise ModelError(f"line {number}: {line.strip()}", text)
        if "=" not in line:
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ModelError(f"line {number} is not `name = value`: {line.strip()!r}", text)
        name, value = match.groups()
        if NUMBER.fullmatch(value):
            figures_value = float(value)
        elif value == "nan":
            figures_value = math.nan
        else:
            raise ModelError(f"line {number}: {name} has no number: {value!r}", text)
        if name in figures:
            raise ModelError(f"line {number}: {name} is printed twice", text)
        figures[name] = figures_value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}", text)
    return figures


def plusargs(values):
    """+name=value arguments, in the order given."""
    arguments = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z_0-9]+", name):
            raise ValueError(f"plusarg name {name!r} is not a plain lower-case word")
        text = str(value)
        if not text or any(character.isspace() for character in text):
            raise ValueError(f"plusarg {name} has an empty value or one with spaces: {text!r}")
        arguments.append(f"+{name}={text}")
    return arguments


def stale(binary=BINARY, root=ROOT):
    """Sources newer than the binary."""
    built = binary.stat().st_mtime
    return [path for folder in SOURCES for path in sorted((root / folder).glob("*.sv")) if path.stat().st_mtime > built]


def run(folder, name, values, binary=BINARY, expected=None):
    """Runs the binary in folder with the plusargs of values and returns its figures and CPU seconds.

    The output goes to folder/NAME.log. A non-zero exit, an assertion, a garbled line or a missing
    figure raises ModelError.
    """
    folder = Path(folder)
    binary = Path(binary)
    values = dict(values)
    if "params" in values:
        values["params"] = Path(values["params"]).resolve()
    if not binary.is_file():
        raise FileNotFoundError(f"{binary} is missing: run make model first")
    if expected is None:
        expected = FIGURES + (EYE_FIGURES if str(values.get("eye", 0)) == "1" else ())
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary.resolve()), *plusargs(values)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    if done.returncode:
        failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        raise ModelError(f"{name}: the model exited {done.returncode}" + (f": {failed[0]}" if failed else ""), text)
    figures = parse(text, expected)
    figures["cpu_seconds"] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model binary once and print its figures.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "modelrun")
    parser.add_argument("--name", default="model")
    parser.add_argument("plusargs", nargs="*", help="name=value, given to the binary as +name=value")
    args = parser.parse_args(argv)
    values = {}
    for item in args.plusargs:
        name, _, value = item.lstrip("+").partition("=")
        values[name] = value
    figures = run(args.folder, args.name, values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
