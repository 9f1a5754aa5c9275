"""Reset bench: rx_ctrl in Icarus, reset with its inputs unknown, every output judged."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "rx_ctrl_reset.sv"
TOP = "rx_ctrl_reset"
PACKAGES = ("rx_ctrl_cfg_pkg.sv", "rx_ctrl_pkg.sv")
FIGURES = ("cycles", "width", "samples", "register_reads", "unknown_outputs")
LINE = re.compile(r"^(\w+) = (-?\d+)$")
CYCLES = 400


class ResetBenchError(RuntimeError):
    pass


def sources(rtl):
    """Packages first, because Icarus needs a package before any module imports it."""
    rtl = Path(rtl)
    packages = [rtl / name for name in PACKAGES]
    missing = [str(path) for path in packages if not path.is_file()]
    if missing:
        raise ResetBenchError(f"missing package {', '.join(missing)}")
    modules = sorted(path for path in rtl.glob("*.sv") if path.name not in PACKAGES)
    if not modules:
        raise ResetBenchError(f"no RTL in {rtl}")
    return packages + modules


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetBenchError(f"{name} is not installed, so the reset bench cannot run")
    return path


def parse(text, cycles=CYCLES):
    """Figures of one run; a missing or repeated figure, or a run shorter than asked, fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise ResetBenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetBenchError(f"the reset bench printed no {', '.join(missing)}")
    if found["cycles"] != cycles or found["register_reads"] < cycles or found["samples"] < 2 * cycles:
        raise ResetBenchError(f"the reset bench ran short: {found}")
    if not 0 <= found["unknown_outputs"] <= found["width"]:
        raise ResetBenchError(f"unknown_outputs out of range: {found}")
    return found


def run(folder, rtl=ROOT / "rtl", cycles=CYCLES, seed=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{TOP}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", TOP,
                            *[str(path) for path in sources(rtl)], str(BENCH)],
                           capture_output=True, text=True, cwd=folder)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{build.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+cycles={cycles}",
                             f"+rereset={cycles // 2}", f"+seed={seed}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetBenchError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return parse(result.stdout, cycles), result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    args = parser.parse_args(argv)
    try:
        figures, text = run(args.folder, args.rtl)
    except ResetBenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
