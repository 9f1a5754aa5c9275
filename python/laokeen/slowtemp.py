"""Ring oscillator at the slow process and supply, at both ends of the temperature range."""

import argparse
import re
import subprocess
from pathlib import Path

from laokeen import corners

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring_temp.sp"


def period_ps(folder, temperature):
    corner = dict(corners.corners()["ss"], temp=temperature)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    deck = folder / f"ring_{temperature}.sp"
    body = DECK.read_text().split("\n", 1)[1]
    deck.write_text(f"* ring oscillator, ss, {temperature} C\n{corners.header(corner)}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    (folder / f"ring_{temperature}.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^period_ps\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
    if done.returncode or not found or re.search(r"(?i)error|aborted", done.stdout):
        raise SystemExit(f"ring oscillator at {temperature} C did not run; see {folder}")
    return float(found[1]) * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("record", type=Path)
    args = parser.parse_args()
    cold, hot = period_ps(args.folder, 0), period_ps(args.folder, 100)
    slower = "100 C" if hot > cold else "0 C"
    vdd = corners.corners()["ss"]["vdd"]
    args.record.write_text(
        "# Slow temperature\n\n"
        "This file is written by `make slow-temp` (python/laokeen/slowtemp.py) and is not edited by hand.\n\n"
        f"An eleven-stage ring oscillator of 2-fin inverters (benches/ring_temp.sp) was simulated with the ss models "
        f"at {vdd} V, schematic, at both ends of the temperature range.\n\n"
        "| Temperature | Period (ps) |\n|---|---|\n"
        f"| 0 C | {cold:.2f} |\n| 100 C | {hot:.2f} |\n\n"
        f"The slower end is {slower}, so the slow corner keeps its temperature there.\n")
    print(f"period_0c_ps = {cold:.3f}\nperiod_100c_ps = {hot:.3f}")


if __name__ == "__main__":
    main()
