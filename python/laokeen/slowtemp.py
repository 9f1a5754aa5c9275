"""Ring oscillator at the slow process and supply, at both ends of the temperature range."""

import argparse
import os
import re
from pathlib import Path

from laokeen import corners, ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring_temp.sp"


def period_ps(folder, temperature):
    corner = dict(corners.corners()["ss"], temp=temperature)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    body = DECK.read_text().split("\n", 1)[1]
    text = f"* ring oscillator, ss, {temperature} C\n{corners.header(corner)}{body}"
    log, _ = ngspice.run(folder, f"ring_{temperature}", text, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = re.search(r"^period_ps\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise SystemExit(f"ring oscillator at {temperature} C printed no period; see {folder}")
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
