"""Corner headers and the ngspice start-up file for runs outside signoff."""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx.limits.toml"
CONFIG = ROOT / "signoff" / "rx.toml"


def corners(path=LIMITS):
    return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}


def spice_options(path=CONFIG):
    """The options that signoff's configuration gives every simulation, for runs outside signoff."""
    return tomllib.loads(Path(path).read_text()).get("spice", {}).get("options", "")


def header(corner, params=None):
    """The lines that signoff's header gives a bench: models, seed, temperature and parameters."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    values = dict(corner.get("params", {})) | dict(params or {})
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".option seed=1 {spice_options()}".rstrip(), f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def standalone(corner, folder, leaves, replace=None):
    """Header, .spiceinit and leaf netlist in folder as signoff would give them, for runs outside signoff.

    replace maps a leaf to another netlist file. Returns the header, the netlist and the corner's vdd.
    """
    table = corners()
    if corner not in table:
        raise SystemExit(f"unknown corner {corner}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(table[corner]))
    (folder / ".spiceinit").write_text(spiceinit())
    parts = []
    for leaf in leaves:
        path = Path((replace or {}).get(leaf) or ROOT / "build" / "xschem" / f"{leaf}.spice")
        if not path.exists():
            raise SystemExit(f"{path} is missing: run make first")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return header_path, netlist, float(table[corner]["vdd"])


def from_signoff():
    """Header, netlist, run folder, corner and vdd that signoff gives a command bench, or None outside signoff."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    folder = Path(os.environ["SIGNOFF_DIR"])
    startup = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    (folder / ".spiceinit").write_text(startup.read_text())
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder,
            os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))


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


def bench_setup(corner, folder, name, leaves):
    """Header, netlist, run folder, corner and vdd: from signoff when it runs the bench, else standalone.

    A standalone run without a folder goes to build/NAME/CORNER.
    """
    given = from_signoff()
    if given:
        return given
    folder = Path(folder) if folder else ROOT / "build" / name / corner
    header, netlist, vdd = standalone(corner, folder, leaves)
    return header, netlist, folder, corner, vdd

