"""Differential return loss at the receiver pads, into the whole front end."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from laokeen import characterise, corners, lane, ngspice

REFERENCE_OHMS = 100.0
BAND = (0.1e9, 8e9)
POINTS = 80
CLOCK_STATES = {"ck_low": "0", "ck_high": "{vdd}"}

# rx_afe ports by role
PADS = {"padp": "padp", "padn": "padn"}
HELD = {"ck": "ck", "ckb": "ckb", "en": "vdd_bias", "vss": "0",
        "pk_en": "vdd_pk", "pk_rst": "0", "pk_pol": "0", "pk_rng0": "0", "pk_rng1": "0", "pk_ref": "0",
        "pk_dbl": "0", "pk_refck": "0", "ck1g": "0", **{f"rd{bit}": "0" for bit in range(6)},
        **{f"th{bit}": "0" for bit in range(6)}, **{f"rf{bit}": "0" for bit in range(4)}}
OUTPUTS = {"deven", "dodd", "eeven", "eodd", "vbn_pi", "vbn_pk", "vref", "pk_q"}


def subckt_ports(text, name):
    """Port names of .subckt name, continuation lines included."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+(.*)$", joined)
    if not match:
        raise ValueError(f"no .subckt {name}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    if not ports:
        raise ValueError(f".subckt {name} has no ports")
    return ports


def connections(ports):
    """Bench node for every rx_afe port.

    A port that the bench does not know stops the run, because a new input of
    the front end needs a deliberate level here, not a floating node.
    """
    nodes = []
    for port in ports:
        if port in PADS:
            nodes.append(PADS[port])
        elif port in HELD:
            nodes.append(HELD[port])
        elif port.startswith("vdd_"):
            nodes.append(port)
        elif port in OUTPUTS:
            nodes.append(f"out_{port}")
        else:
            raise ValueError(f"rx_afe port {port} has no connection in the rl bench")
    missing = set(PADS) - set(ports)
    if missing:
        raise ValueError(f"rx_afe has no port {', '.join(sorted(missing))}")
    return nodes


def deck(header, netlist, afe, clock_level, data_file):
    ports = subckt_ports(Path(afe).read_text(), "rx_afe")
    nodes = connections(ports)
    supplies = sorted({node for node in nodes if node.startswith("vdd_")})
    includes = [f".include {Path(name).resolve()}" for name in (header, netlist, afe)]
    lines = [f"* differential return loss at the pads, slicer clocks held at {clock_level}", *includes, ""]

    # supplies and held inputs
    lines += [f"v{node} {node} 0 {{vdd}}" for node in supplies]
    lines += [f"vck ck 0 {clock_level}", f"vckb ckb 0 {clock_level}", ""]

    # 100 ohm differential port, off-chip coupling, current sense at the pads
    lines += ["vsp srcp 0 dc 0 ac 0.5", "vsn srcn 0 dc 0 ac 0.5 180",
              "rsp srcp linep 50", "rsn srcn linen 50",
              "ccp linep sensep 100n", "ccn linen sensen 100n",
              "vsensep sensep padp 0", "vsensen sensen padn 0", ""]

    lines += [f"xafe {' '.join(nodes)} rx_afe", characterise.PAD_NODESET, ""]

    lines += [f".ac lin {POINTS} {BAND[0]:g} {BAND[1]:g}", ".control", "run",
              "let zin = (v(padp) - v(padn)) / ((i(vsensep) - i(vsensen)) / 2)",
              "let zin_re = real(zin)", "let zin_im = imag(zin)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"wrdata {data_file} zin_re zin_im", ".endc", ".end", ""]
    return "\n".join(lines)


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of frequency, zin_re and zin_im."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != ["frequency", "zin_re", "zin_im"]:
        raise ValueError(f"{path}: header is not 'frequency zin_re zin_im'")
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two frequencies")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row is short or not numeric") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path}: rows do not have three columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def return_loss_db(impedance, reference=REFERENCE_OHMS):
    """Return loss (dB, positive for a good match) of an impedance against a real reference."""
    impedance = np.asarray(impedance, complex)
    if impedance.ndim != 1 or impedance.size == 0 or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance must be a non-empty 1-D array of finite values")
    if reference <= 0:
        raise ValueError("reference must be positive")
    reflection = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(reflection)


def worst(frequency, loss, band=BAND):
    """Least return loss in the band and the frequency where it falls.

    The sweep must reach both ends of the band, so that a short run can't pass.
    """
    frequency = np.asarray(frequency, float)
    loss = np.asarray(loss, float)
    if frequency.ndim != 1 or frequency.shape != loss.shape or frequency.size < 2:
        raise ValueError("frequency and loss must be 1-D arrays of one length, at least two")
    if np.any(np.isnan(loss)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("loss holds NaN or frequency does not increase")
    tolerance = 1e-6 * band[1]
    if frequency[0] > band[0] + tolerance or frequency[-1] < band[1] - tolerance:
        raise ValueError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] - tolerance) & (frequency <= band[1] + tolerance)
    index = np.flatnonzero(inside)[np.argmin(loss[inside])]
    return float(loss[index]), float(frequency[index])


def run(header, netlist, folder):
    figures = {}
    cpu = 0.0
    worst_state = None
    for state, level in CLOCK_STATES.items():
        data_file = f"rl_{state}.txt"
        (folder / data_file).unlink(missing_ok=True)
        text = deck(header, netlist, lane.spice_level("rx_afe"), level, data_file)
        _, seconds = ngspice.run(folder, f"rl_{state}", text)
        cpu += seconds
        frequency, impedance = read_impedance(folder / data_file)
        loss, at = worst(frequency, return_loss_db(impedance))
        figures[f"rl_min_db_{state}"] = loss
        figures[f"rl_min_ghz_{state}"] = at / 1e9
        figures[f"zin_8g_re_ohm_{state}"] = float(impedance[-1].real)
        figures[f"zin_8g_im_ohm_{state}"] = float(impedance[-1].imag)
        if worst_state is None or loss < figures[f"rl_min_db_{worst_state}"]:
            worst_state = state
    figures["rl_min_db"] = figures[f"rl_min_db_{worst_state}"]
    figures["rl_min_ghz"] = figures[f"rl_min_ghz_{worst_state}"]
    figures["cpu_seconds"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    given = corners.from_signoff()
    if given:
        header, netlist, folder = given[:3]
    else:
        folder = args.folder or lane.ROOT / "build" / "rl" / args.corner
        header, netlist, _ = lane.standalone(args.corner, folder)
    figures = run(header, netlist, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
