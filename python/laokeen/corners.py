"""Corner headers and the ngspice start-up file for runs outside signoff."""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx.limits.toml"


def corners(path=LIMITS):
    return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}


def header(corner, params=None):
    """The lines that signoff's header gives a bench: models, seed, temperature and parameters."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    values = dict(corner.get("params", {})) | dict(params or {})
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        (args.out / f"{name}.spice").write_text(header(corner))
    (args.out / ".spiceinit").write_text(spiceinit())


if __name__ == "__main__":
    main()
