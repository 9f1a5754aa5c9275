import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rx_model.sv", ROOT / "tests" / "model" / "model_probe.sv"]

# a pulse of flat cursors, mV: h-1 = 10 before h0 = 60 and h1 = 15 after, with a 1 uV crest at 231 ps,
# at 0.5 ps so that every cursor edge falls on a sample after a shift of one UI
PRE, MAIN, POST = 10.0, 60.0, 15.0
CREST = 231.0
DT = 0.5


def pulse_mv():
    values = []
    for index in range(4000):
        tau = index * DT
        if 137.5 <= tau < 200:
            values.append(PRE)
        elif 200 <= tau < 262.5:
            values.append(MAIN + 1e-3 * (1 - abs(tau - CREST) / 32))
        elif 262.5 <= tau < 325:
            values.append(POST)
        else:
            values.append(0.0)
    return values


def params(**changes):
    pulse = [1e-3 * value for value in pulse_mv()]
    lines = {
        "corner_index": [3], "vdd": [0.7], "mid": [0.5], "ui_ps": [62.5], "pulse_dt_ps": [DT],
        "pulse_short": pulse, "pulse_long": pulse, "pulse_24db": pulse,
        "dc_gain": [1.0], "coupling_tau_ns": [1e6],
        "pi_delay_ps": [code * 125 / 64 for code in range(64)],
        "sample_delay_ps": [0.0], "deser_latency_ps": [1500.0], "threshold_step_mv": [6.0],
        "reading_taps_mv": [4.0 * code - 10.0 for code in range(64)],
        "reference_mv": [50.0, 50.0], "baseline_mv": [1.0, 3.0, 5.0, 7.0, 9.0, 11.0],
        "cmp_offset_mv": [0.0], "settle_up_ns": [10.0], "settle_down_ns": [10.0],
        "slicer_offset_mv": [0.0] * 4, "noise_mv": [0.0], "jitter_ps": [0.0], "detector_noise_mv": [0.0],
    }
    gains = {"p": (2.0, 1.0, 0.5), "d": (3.0, 1.0, 0.5)}
    for letter, per_range in gains.items():
        for rng, gain in enumerate(per_range):
            for pol in (0, 1):
                lines[f"law_{letter}_{rng}_{pol}"] = [0.0, 0.0, 100.0, 100.0 * gain, 200.0, 200.0 * gain]
    lines.update(changes)
    text = "# probe params\n"
    for name, values in lines.items():
        if values is not None:
            text += f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values) + "  # probe\n"
    return text


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("probe")
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "--no-sched-zero-delay",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_probe", "--build-jobs", "1",
               "-Mdir", str(folder / "obj"), "-o", "../probe", *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "probe"


def run(probe, tmp_path, text, *arguments, ok=True):
    path = tmp_path / "probe.params"
    path.write_text(text)
    done = subprocess.run([str(probe), f"+params={path}", *arguments], capture_output=True, text=True, cwd=tmp_path)
    output = done.stdout + done.stderr
    if ok:
        assert done.returncode == 0, output
        return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    assert done.returncode != 0, output
    return output


def code_of(reading_mv):
    """SAR code of a hold with the probe's taps 4c - 10 mV."""
    return int((reading_mv + 10.0) // 4.0)


def test_detector_reads_each_pilot_peak(probe, tmp_path):
    found = run(probe, tmp_path, params(), "+probe=detector", "+channel=long")
    assert found["pilot_p_0"] == code_of(2 * MAIN + 1.0)
    assert found["pilot_p_1"] == code_of(2 * MAIN + 3.0)
    assert found["pilot_p_range_1"] == code_of(1 * MAIN + 5.0)
    assert found["reference_0"] == code_of(50.0 + 1.0)
    # pilot D: rD+ = h0 - h1 and rD- = h0 - h-1
    assert found["pilot_d_0"] == code_of(3 * (MAIN - POST) + 1.0)
    assert found["pilot_d_1"] == code_of(3 * (MAIN - PRE) + 3.0)
    assert found["idle_0"] == code_of(1.0)


def test_detector_clips_at_the_top_code(probe, tmp_path):
    found = run(probe, tmp_path, params(), "+probe=detector", "+channel=long", "+swing=3")
    assert found["pilot_p_0"] == 63
    assert found["pilot_p_range_1"] == code_of(3 * MAIN + 5.0)


def test_eye_of_the_flat_pulse(probe, tmp_path):
    found = run(probe, tmp_path, params(), "+probe=eye")
    assert found["eye_height_mvppd"] == pytest.approx(2 * (MAIN - PRE - POST), abs=0.5)
    assert 0.95 <= found["eye_width_ui"] <= 1.0


@pytest.mark.parametrize("pre, post, height", [(0, -8, 55.0), (4, -8, 42.5)])
def test_eye_behind_the_fir(probe, tmp_path, pre, post, height):
    # swapping the sign of either tap gives 20 and 25 mVppd
    found = run(probe, tmp_path, params(), "+probe=eye", f"+pre={pre}", f"+post={post}")
    assert found["eye_height_mvppd"] == pytest.approx(height, abs=0.5)


def test_decisions_follow_the_sent_symbols(probe, tmp_path):
    found = run(probe, tmp_path, params(), "+probe=decisions", "+code=10", "+words=2000")
    assert found["bits"] > 15000
    assert found["errors"] == 0
    assert found["slips"] == 0


def test_a_frequency_offset_slips(probe, tmp_path):
    # 2% faster over 16000 UI moves the sampling by 320 symbols
    found = run(probe, tmp_path, params(), "+probe=decisions", "+code=10", "+words=2000", "+ppm=20000")
    assert 250 <= found["slips"] <= 400
    assert found["errors"] > 0


def error_share(probe, tmp_path, threshold, *coupling):
    """Share of +1 samples whose error slicer fires, with 1 mV threshold steps and the coupling settled.

    The +1 samples sit at 85, 65, 55 and 35 mV in about equal shares. PRBS7 has a mean of 1/127, so the
    coupling lowers every sample by 0.225 V / 127 = 1.77 mV, which takes the 55 mV class under 54 mV
    but not under 52 mV.
    """
    text = params(threshold_step_mv=[1.0], coupling_tau_ns=[200.0])
    found = run(probe, tmp_path, text, "+probe=decisions", "+code=10", "+skip=2400", "+words=4000",
                f"+threshold={threshold}", *coupling)
    return found["error_ones"] / found["ones"]


@pytest.mark.parametrize("threshold, coupling, share", [(54, "+coupling=1", 0.5), (54, "+coupling=0", 0.75),
                                                         (52, "+coupling=1", 0.75)])
def test_coupling_shifts_the_error_slicer(probe, tmp_path, threshold, coupling, share):
    assert error_share(probe, tmp_path, threshold, coupling) == pytest.approx(share, abs=0.03)


@pytest.mark.parametrize("changes, message", [
    ({"noise_mv": None}, "no key noise_mv"),
    ({"reading_taps_mv": [1.0] * 63}, "reading_taps_mv has 63 values"),
    ({"pulse_long": [0.0] * 2000}, "shorter than 24 UI"),
    ({"law_p_0_0": [1.0, 0.0, 100.0, 200.0]}, "does not start at"),
    ({"law_d_1_1": [0.0, 0.0, 100.0, 200.0, 50.0, 300.0]}, "does not rise"),
])
def test_params_refused(probe, tmp_path, changes, message):
    output = run(probe, tmp_path, params(**changes), "+probe=eye", ok=False)
    assert message in output


@pytest.mark.parametrize("before, after, message", [
    ("vdd 1 0.7", "vdd 1 0.7 0.8", "unparsed text after vdd"),
    ("vdd 1 0.7", "vdd 2 0.7", "vdd has fewer than 2 values"),
    ("vdd 1 0.7", "vdd 1 high", "vdd has fewer than 1 values"),
    ("vdd 1 0.7", "vdd one 0.7", "vdd has no count"),
])
def test_garbled_params_refused(probe, tmp_path, before, after, message):
    text = params()
    assert before in text
    output = run(probe, tmp_path, text.replace(before, after), "+probe=eye", ok=False)
    assert message in output


def test_missing_params_file_refused(probe, tmp_path):
    done = subprocess.run([str(probe), f"+params={tmp_path / 'none.params'}", "+probe=eye"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr
