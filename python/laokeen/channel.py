"""Differential backplane channels: telegrapher targets, RLGC ladder fits and ngspice netlists."""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from laokeen import ngspice

LIGHT = 299792458.0
Z0 = 50.0
NYQUIST = 8e9
UI = 62.5e-12
MAX_DELAY = 1.2e-9

SECTIONS = 8
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 4
FIT_MAX = 50e9
REFLECTION_WEIGHT = 0.3

LOSS_TOLERANCE_DB = 0.1
BAND_TOLERANCE_DB = 0.2
PULSE_TOLERANCE_PCT = 0.6
RETURN_LOSS_DB = 20.0
CHECK_BAND = (0.1e9, 16e9)
PULSE_EDGE = 5e-12
PULSE_START = 20e-12


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """Per-unit-length parameters of one 50 ohm leg, with eps and tand quoted at 8 GHz."""
    eps: float
    tand: float
    rdc: float
    rskin: float

    def inductance(self):
        return Z0 * math.sqrt(self.eps) / LIGHT

    def capacitance(self):
        return math.sqrt(self.eps) / (Z0 * LIGHT)


@dataclass(frozen=True)
class Channel:
    name: str
    line: Line
    loss_db: float


# 5 mil half-ounce stripline on a line card, and 7 mil one-ounce stripline in a backplane
LINE_CARD = Line(eps=3.9, tand=0.02, rdc=8.0, rskin=85.0)
BACKPLANE = Line(eps=3.8, tand=0.02, rdc=2.8, rskin=60.0)

CHANNELS = {
    "ch_short": Channel("ch_short", LINE_CARD, 4.0),
    "ch_long": Channel("ch_long", BACKPLANE, 14.0),
    "ch_24db": Channel("ch_24db", BACKPLANE, 24.0),
}


@dataclass
class Ladder:
    name: str
    sections: int
    r0: float
    skin: list
    dielectric: list
    delay: float


def permittivity(frequency, eps, tand, low=1e3, high=1e12):
    """Causal wideband Debye permittivity with tand held near constant between low and high.

    Djordjevic, Biljic, Likar-Smiljanic and Sarkar, "Wideband frequency-domain characterization
    of FR-4 and time-domain causality", IEEE Transactions on Electromagnetic Compatibility, 2001.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)

    def shape(w):
        return np.log((2 * np.pi * high + 1j * w) / (2 * np.pi * low + 1j * w))

    reference = shape(2 * np.pi * NYQUIST)
    spread = -eps * tand / reference.imag
    return eps - spread * reference.real + spread * shape(omega)


def line_zy(frequency, line):
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    impedance = (line.rdc + line.rskin * (1 + 1j) * np.sqrt(frequency / 1e9)
                 + 1j * omega * line.inductance())
    admittance = 1j * omega * line.capacitance() * permittivity(frequency, line.eps, line.tand) / line.eps
    return impedance, admittance


def line_s21(frequency, line, length):
    """Exact S21 of a uniform line between 50 ohm ports."""
    impedance, admittance = line_zy(frequency, line)
    gamma_length = np.sqrt(impedance * admittance) * length
    zc = np.sqrt(impedance / admittance)
    return 2 / (2 * np.cosh(gamma_length) + (zc / Z0 + Z0 / zc) * np.sinh(gamma_length))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def channel_length(channel):
    def excess(length):
        return loss_db(line_s21(NYQUIST, channel.line, length)) - channel.loss_db
    return brentq(excess, 1e-4, 10.0, xtol=1e-9)


def target_s21(frequency, channel):
    return line_s21(frequency, channel.line, channel_length(channel))


def group_delay(frequency, response_function, step=1e6):
    phases = np.unwrap(np.angle(response_function(np.array([frequency - step, frequency + step]))))
    return -(phases[1] - phases[0]) / (4 * np.pi * step)


def physical_delay(channel):
    return group_delay(NYQUIST, lambda f: target_s21(f, channel))


def delay_cut(channel):
    """Flight time taken out of the model so that no channel exceeds MAX_DELAY."""
    return max(0.0, physical_delay(channel) - MAX_DELAY)


# ladder

def section_zy(frequency, ladder):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = ladder.r0 + 0 * s
    for resistance, inductance in ladder.skin:
        impedance = impedance + resistance * s * inductance / (resistance + s * inductance)
    admittance = 0 * s
    for resistance, capacitance in ladder.dielectric:
        admittance = admittance + 1 / (resistance + 1 / (s * capacitance))
    return impedance, admittance


def _cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return [a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2]


def ladder_sparameters(frequency, ladder):
    """S11, S21 and S22 of one leg, with the T line on the tx side."""
    frequency = np.asarray(frequency, dtype=float)
    impedance, admittance = section_zy(frequency, ladder)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    series = [one, impedance, zero, one]
    shunt = [one, zero, admittance, one]
    half_shunt = [one, zero, admittance / 2, one]
    total = half_shunt
    for i in range(ladder.sections):
        total = _cascade(total, series)
        total = _cascade(total, shunt if i < ladder.sections - 1 else half_shunt)
    a, b, c, d = total
    denominator = a + b / Z0 + c * Z0 + d
    delay = np.exp(-2j * np.pi * frequency * ladder.delay)
    s11 = (a + b / Z0 - c * Z0 - d) / denominator * delay ** 2
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s11, 2 / denominator * delay, s22


def ladder_s21(frequency, ladder):
    return ladder_sparameters(frequency, ladder)[1]


def _ladder_from_vector(name, vector, r0, sections):
    values = np.exp(vector[:-1])
    skin = []
    for k in range(SKIN_BRANCHES):
        resistance, corner = values[2 * k], values[2 * k + 1]
        skin.append((resistance, resistance / (2 * np.pi * corner)))
    base = 2 * SKIN_BRANCHES
    dielectric = []
    for k in range(DIELECTRIC_BRANCHES):
        resistance, corner = values[base + 2 * k], values[base + 1 + 2 * k]
        dielectric.append((resistance, 1 / (2 * np.pi * corner * resistance)))
    return Ladder(name, sections, r0, skin, dielectric, vector[-1] * 1e-12)


def fit_ladder(channel, sections=SECTIONS):
    """Least-squares fit of the ladder and its lossless delay to the telegrapher target."""
    length = channel_length(channel)
    frequency = np.concatenate([np.linspace(10e6, 16e9, 161), np.linspace(16.25e9, FIT_MAX, 136)])
    target = line_s21(frequency, channel.line, length)
    inband = frequency <= CHECK_BAND[1]
    weight = np.where(inband, 1.0, 0.3)
    front = length * math.sqrt(channel.line.inductance() * channel.line.capacitance())

    # series R0 is held at the line's own DC resistance, so the DC loss is exact
    r0 = channel.line.rdc * length / sections
    start = []
    for corner in np.geomspace(0.3e9, 20e9, SKIN_BRANCHES):
        start += [1.0, corner]
    for corner in np.geomspace(0.3e9, 20e9, DIELECTRIC_BRANCHES):
        start += [2000.0, corner]
    start = np.r_[np.log(start), front * 1e12]
    lower = [1e-2, 10e6] * (SKIN_BRANCHES + DIELECTRIC_BRANCHES)
    upper = [1e4, 300e9] * (SKIN_BRANCHES + DIELECTRIC_BRANCHES)
    lower = np.r_[np.log(lower), 0.0]
    upper = np.r_[np.log(upper), 2 * front * 1e12]

    # both ends are pulled towards 50 ohm because the T line would carry any reflection
    # of the ladder to the far end without loss
    def residual(vector):
        ladder = _ladder_from_vector(channel.name, vector, r0, sections)
        s11, s21, s22 = ladder_sparameters(frequency, ladder)
        error = (s21 - target) * weight
        error_db = (loss_db(s21[inband]) - loss_db(target[inband])) * 0.02
        mismatch = np.r_[s11, s22] * REFLECTION_WEIGHT
        return np.r_[error.real, error.imag, error_db, mismatch.real, mismatch.imag]

    result = least_squares(residual, np.clip(start, lower + 1e-9, upper - 1e-9),
                           bounds=(lower, upper), x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12,
                           max_nfev=3000)
    return _ladder_from_vector(channel.name, result.x, r0, sections)


# netlist

def _value(number):
    return f"{number:.6e}"


def netlist(ladder, delay_cut=0.0):
    name = ladder.name
    lines = [f"* {name}: generated by laokeen.channel, do not edit", "",
             f".subckt {name} txp txn rxp rxn",
             f"xp txp rxp {name}_leg",
             f"xn txn rxn {name}_leg",
             f".ends {name}", "",
             f".subckt {name}_leg tx rx"]
    # the delay sits on the tx side so that the receiver sees the ladder's own match
    # rather than an echo of it one round trip later
    nodes = [f"n{i}" for i in range(ladder.sections)] + ["rx"]
    lines.append(f"t1 tx 0 n0 0 z0=50 td={_value(ladder.delay - delay_cut)} rel=10")
    for i, node in enumerate(nodes):
        if i > 0:
            chain = [nodes[i - 1]] + [f"a{i}_{k}" for k in range(len(ladder.skin))] + [node]
            lines.append(f"rs{i} {chain[0]} {chain[1]} {_value(ladder.r0)}")
            for k, (resistance, inductance) in enumerate(ladder.skin, 1):
                lines.append(f"rk{i}_{k} {chain[k]} {chain[k + 1]} {_value(resistance)}")
                lines.append(f"lk{i}_{k} {chain[k]} {chain[k + 1]} {_value(inductance)}")
        share = 0.5 if i in (0, ladder.sections) else 1.0
        for k, (resistance, capacitance) in enumerate(ladder.dielectric, 1):
            lines.append(f"rd{i}_{k} {node} d{i}_{k} {_value(resistance / share)}")
            lines.append(f"cd{i}_{k} d{i}_{k} 0 {_value(capacitance * share)}")
    lines += [f".ends {name}_leg", ""]
    return "\n".join(lines)


# ngspice checks

def run_ngspice(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        ngspice.run(folder, "deck", deck)
    except RuntimeError as error:
        raise ChannelError(str(error)) from None


def _read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path.name} is not a table: {error}") from error
    if table.shape[0] < 10 or table.shape[1] < columns:
        raise ChannelError(f"{path.name} holds {table.shape} values")
    return table


def _check_netlist_file(path, name):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no netlist {path}")
    text = path.read_text()
    if f".subckt {name} txp txn rxp rxn" not in text or f".ends {name}" not in text:
        raise ChannelError(f"{path} holds no subckt {name} txp txn rxp rxn")


def simulate_ac(path, name, folder, points=160):
    """Differential S11, S21 and S22 with 50 ohm on every pin, the reverse copy driven from rx."""
    deck = "\n".join([
        f"* {name} differential s-parameters",
        f".include {Path(path).resolve()}",
        "vsp sp 0 dc 0 ac 0.5",
        "vsn sn 0 dc 0 ac 0.5 180",
        "rsp sp txp 50", "rsn sn txn 50",
        f"xch txp txn rxp rxn {name}",
        "rlp rxp 0 50", "rln rxn 0 50",
        "vrp rsp 0 dc 0 ac 0.5",
        "vrn rsn 0 dc 0 ac 0.5 180",
        "rrp rsp rrxp 50", "rrn rsn rrxn 50",
        f"xrev rtxp rtxn rrxp rrxn {name}",
        "rtp rtxp 0 50", "rtn rtxn 0 50",
        ".control",
        f"ac lin {points} {CHECK_BAND[0]:.6g} {CHECK_BAND[1]:.6g}",
        "let s11 = 2*(v(txp)-v(txn))-1",
        "let s21 = 2*(v(rxp)-v(rxn))",
        "let s22 = 2*(v(rrxp)-v(rrxn))-1",
        "wrdata ac.txt real(s11) imag(s11) real(s21) imag(s21) real(s22) imag(s22)",
        ".endc", ".end", ""])
    run_ngspice(deck, folder)
    table = _read_table(Path(folder) / "ac.txt", 12)
    values = [table[:, 2 * k + 1] + 1j * table[:, 2 * k + 3] for k in (0, 2, 4)]
    return table[:, 0], values[0], values[1], values[2]


def simulate_pulse(path, name, folder, stop):
    deck = "\n".join([
        f"* {name} single bit pulse response",
        f".include {Path(path).resolve()}",
        f"vsp sp 0 pulse(0 0.5 {PULSE_START:.6g} {PULSE_EDGE:.6g} {PULSE_EDGE:.6g} "
        f"{UI - PULSE_EDGE:.6g} 1)",
        f"vsn sn 0 pulse(0 -0.5 {PULSE_START:.6g} {PULSE_EDGE:.6g} {PULSE_EDGE:.6g} "
        f"{UI - PULSE_EDGE:.6g} 1)",
        "rsp sp txp 50", "rsn sn txn 50",
        f"xch txp txn rxp rxn {name}",
        "rlp rxp 0 50", "rln rxn 0 50",
        ".control",
        f"tran 0.25p {stop:.6g} 0 0.25p",
        "let out = v(rxp)-v(rxn)",
        "wrdata tran.txt out",
        ".endc", ".end", ""])
    run_ngspice(deck, folder)
    table = _read_table(Path(folder) / "tran.txt", 2)
    if table[-1, 0] < 0.999 * stop:
        raise ChannelError(f"{name} transient stopped at {table[-1, 0]:.4g} s")
    return table[:, 0], table[:, 1]


def target_pulse(response, time, shift=0.0, step=0.25e-12, period=40e-9):
    """Response to the checked 1 UI trapezoid (1 V differential source), by inverse FFT of S21."""
    count = int(round(period / step))
    frequency = np.fft.rfftfreq(count, step)
    # the line model has no value at DC, so 1 Hz stands in for it
    frequency[0] = 1.0
    s21 = response(frequency)
    s21[0] = s21[0].real
    frequency[0] = 0.0
    centre = PULSE_START + PULSE_EDGE / 2 + UI / 2 - shift
    spectrum = UI * np.sinc(frequency * UI) * np.sinc(frequency * PULSE_EDGE)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * centre)
    # half of the 1 V source appears across a matched load
    response = np.fft.irfft(0.5 * s21 * spectrum / step, count)
    return np.interp(time, np.arange(count) * step, response)


def cursors(time, pulse):
    peak = int(np.argmax(pulse))
    height = pulse[peak]
    values = {}
    for offset in (-1, 1, 2):
        values[offset] = 100 * np.interp(time[peak] + offset * UI, time, pulse) / height
    return time[peak], height, values


def return_loss(*reflections):
    """Worst return loss in dB over every port and frequency given."""
    return float(min(np.min(loss_db(np.asarray(reflection))) for reflection in reflections))


def check_channel(path, channel, folder):
    """Compare an emitted netlist with its target, returning figures and failure messages."""
    folder = Path(folder)
    _check_netlist_file(path, channel.name)
    failures = []
    figures = {}

    frequency, s11, s21, s22 = simulate_ac(path, channel.name, folder / "ac")
    target = target_s21(frequency, channel)
    error_db = loss_db(s21) - loss_db(target)
    loss_8ghz = float(np.interp(NYQUIST, frequency, loss_db(s21)))
    figures["loss_8ghz_db"] = loss_8ghz
    figures["band_error_db"] = float(np.max(np.abs(error_db)))
    if abs(loss_8ghz - channel.loss_db) > LOSS_TOLERANCE_DB:
        failures.append(f"loss at 8 GHz {loss_8ghz:.3f} dB against {channel.loss_db} dB")
    if figures["band_error_db"] > BAND_TOLERANCE_DB:
        failures.append(f"S21 differs by {figures['band_error_db']:.3f} dB in 0.1 to 16 GHz")
    figures["return_loss_db"] = return_loss(s11, s22)
    if figures["return_loss_db"] < RETURN_LOSS_DB:
        failures.append(f"return loss {figures['return_loss_db']:.1f} dB in 0.1 to 16 GHz")

    cut = delay_cut(channel)
    model_delay = physical_delay(channel) - cut
    stop = model_delay + 3e-9
    time, pulse = simulate_pulse(path, channel.name, folder / "tran", stop)
    grid = np.arange(0.0, stop, 0.25e-12)
    simulated = np.interp(grid, time, pulse)
    expected = target_pulse(lambda f: target_s21(f, channel), grid, shift=cut)
    peak = np.max(expected)
    if not peak > 0:
        raise ChannelError(f"{channel.name}: target pulse has no positive peak")
    figures["pulse_error_pct"] = float(100 * np.max(np.abs(simulated - expected)) / peak)
    if figures["pulse_error_pct"] > PULSE_TOLERANCE_PCT:
        failures.append(f"pulse error {figures['pulse_error_pct']:.2f}% of the peak")

    figures["delay_ns"] = model_delay * 1e9
    figures["physical_delay_ns"] = physical_delay(channel) * 1e9
    if np.max(simulated) < 0.5 * peak:
        failures.append("simulated pulse has no positive main cursor")
        return figures, failures
    _, height, values = cursors(grid, simulated)
    figures["pulse_peak_mv"] = height * 1e3
    figures["precursor_pct"] = values[-1]
    figures["postcursor1_pct"] = values[1]
    figures["postcursor2_pct"] = values[2]
    return figures, failures


# plot

def plot_loss(path, ladders):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 16e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for (name, ladder), colour in zip(ladders.items(), ("tab:blue", "tab:orange", "tab:red")):
        channel = CHANNELS[name]
        axes.plot(frequency / 1e9, -loss_db(target_s21(frequency, channel)), color=colour,
                  label=f"{name} target")
        axes.plot(frequency / 1e9, -loss_db(ladder_s21(frequency, ladder)), "--", color="black",
                  linewidth=0.8)
    axes.plot([], [], "--", color="black", linewidth=0.8, label="fitted ladder")
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.5)
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laokeen.channel")
    parser.add_argument("out", type=Path)
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    ladders = {}
    for name, channel in CHANNELS.items():
        ladders[name] = fit_ladder(channel)
        (args.out / f"{name}.spice").write_text(netlist(ladders[name], delay_cut(channel)))

    failed = False
    with tempfile.TemporaryDirectory(prefix="check_", dir=args.out) as scratch:
        for name, channel in CHANNELS.items():
            try:
                figures, failures = check_channel(args.out / f"{name}.spice", channel, Path(scratch) / name)
            except ChannelError as error:
                print(f"{name}: check failed: {error}")
                failed = True
                continue
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.4g}")
            for failure in failures:
                print(f"{name}: FAIL {failure}")
            failed = failed or bool(failures)

    if args.plot:
        plot_loss(args.plot, ladders)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
