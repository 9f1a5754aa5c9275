import io
import re
import subprocess

import numpy as np
import pytest

from laokeen import lane, tx

UI = lane.UI


def pulse_from_cursors(cursors, peak_at=1e-9, step=0.25e-12):
    """Piecewise-linear pulse through the given cursors, one UI apart."""
    time = np.arange(0, peak_at + 14 * UI, step)
    every = {k: cursors.get(k, 0.0) for k in range(-6, 14)}
    knots = [peak_at + k * UI for k in every]
    return time, np.interp(time, knots, list(every.values()), left=0.0, right=0.0)


CHANNEL = {-2: 0.0, -1: 0.08, 0: 1.0, 1: 0.3, 2: 0.05, 3: 0.0}


# taps
def equalised_cursors(h, pre, post):
    main = 32 - abs(pre) - abs(post)
    return {n: (pre * h.get(n + 1, 0) + main * h.get(n, 0) + post * h.get(n - 1, 0)) / 32 for n in (-1, 0, 1)}


def test_zero_forcing_nulls_first_cursors():
    pre, post = lane.zero_forcing(CHANNEL)
    assert (pre, post) == (-2, -7)
    after = equalised_cursors(CHANNEL, pre, post)
    before = equalised_cursors(CHANNEL, 0, 0)
    assert abs(after[-1]) < 0.2 * before[-1] and abs(after[1]) < 0.2 * before[1]


def test_zero_forcing_positive_post_for_overboost():
    pre, post = lane.zero_forcing({-2: 0.0, -1: 0.0, 0: 1.0, 1: -0.15, 2: 0.0})
    assert pre == 0 and post == 4


def test_zero_forcing_clips_to_ranges():
    pre, post = lane.zero_forcing({-2: 0.0, -1: 0.5, 0: 1.0, 1: 0.9, 2: 0.2})
    assert pre == -4 and post == -11


def test_equalised_pulse_orders_taps():
    time, response = pulse_from_cursors({0: 1.0})
    shaped = lane.equalised(time, response, -4, -6)
    peak = 1e-9
    at = lambda k: float(np.interp(peak + k * UI, time, shaped))
    assert at(-1) == pytest.approx(-4 / 32, abs=1e-6)
    assert at(0) == pytest.approx(22 / 32, abs=1e-6)
    assert at(1) == pytest.approx(-6 / 32, abs=1e-6)


def test_predicted_centre_of_symmetric_pulse():
    time, response = pulse_from_cursors({-1: 0.2, 0: 1.0, 1: 0.2})
    centre, opening = lane.predicted_centre(time, response)
    assert centre == pytest.approx(1e-9 - lane.T0, abs=0.5e-12)
    assert opening == pytest.approx(2 * (1.0 - 0.4), rel=1e-3)


def test_stage_names_start_and_end():
    out = io.StringIO()
    with lane.stage("sweep", out=out):
        pass
    lines = out.getvalue().splitlines()
    assert lines[0] == "lane: sweep ..."
    assert lines[1].startswith("lane: sweep done, ") and lines[1].endswith(" CPU s")


def test_stage_reports_nothing_done_when_it_fails():
    out = io.StringIO()
    with pytest.raises(RuntimeError):
        with lane.stage("transient", out=out):
            raise RuntimeError("ngspice failed")
    assert out.getvalue().splitlines() == ["lane: transient ..."]


def test_threshold_code_nearest_the_level():
    # taps are 2 (vdd - mid) code / 63, so 0.36 V of span puts 0.18 V at code 31.5
    assert lane.threshold_code(0.18, 0.70, 0.52) in (31, 32)
    assert lane.threshold_code(0.0, 0.70, 0.52) == 0
    assert lane.threshold_code(0.09, 0.70, 0.52) == 16
    assert lane.threshold_code(0.09, 0.70, 0.61) == 32


def test_threshold_code_clips_at_the_top():
    assert lane.threshold_code(1.0, 0.70, 0.52) == 63


def test_threshold_code_refuses_a_mid_outside_the_supply():
    with pytest.raises(ValueError):
        lane.threshold_code(0.1, 0.70, 0.75)
    with pytest.raises(ValueError):
        lane.threshold_code(0.1, 0.70, -0.1)




# model agreement
def test_model_error_is_relative_to_the_transistors():
    assert lane.model_error(120.0, 100.0) == pytest.approx(20.0)
    assert lane.model_error(80.0, 100.0) == pytest.approx(20.0)
    assert lane.model_error(100.0, 50.0) == pytest.approx(100.0)
    assert lane.model_error(50.0, 100.0) == pytest.approx(50.0)


def test_model_error_refuses_a_closed_or_missing_eye():
    with pytest.raises(ValueError):
        lane.model_error(100.0, 0.0)
    with pytest.raises(ValueError):
        lane.model_error(100.0, -10.0)
    with pytest.raises(ValueError):
        lane.model_error(float("nan"), 100.0)


# codes from the model
TRAINED = {"trained": 1.0, "locked": 1.0, "fail": 0.0, "tap_pre": -2.0, "tap_post": -6.0, "pi_code": 37.0,
           "threshold_code": 14.0, "eye_height_mvppd": 120.0, "eye_width_ui": 0.6, "rp_mv": 90.0,
           "lock_time_us": 9.0, "cpu_seconds": 1.0}


def model_returning(monkeypatch, **changes):
    calls = []

    def run(folder, name, values, binary=None):
        calls.append(values)
        return TRAINED | changes

    monkeypatch.setattr(lane.modelrun, "run", run)
    return calls


def test_train_takes_the_logic_codes_on_the_long_channel(monkeypatch, tmp_path):
    calls = model_returning(monkeypatch)
    bench = lane.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7)
    codes, _ = lane.train(bench, tmp_path / "params.txt")
    assert codes == {"tap_pre": -2, "tap_post": -6, "pi_code": 37, "threshold_code": 14}
    assert calls[0]["channel"] == "long" and calls[0]["eye"] == 1


def test_the_lane_characterises_the_pulse_of_the_channel_it_trains_on(monkeypatch, tmp_path):
    calls = model_returning(monkeypatch)
    bench = lane.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7)
    lane.train(bench, tmp_path / "params.txt")
    assert list(lane.CHANNELS) == [calls[0]["channel"]]
    assert "pulse_long" in lane.characterise.params_keys(lane.CHANNELS)


@pytest.mark.parametrize("changes", [{"trained": 0.0}, {"locked": 0.0}, {"fail": 1.0}])
def test_train_refuses_a_run_that_did_not_train(monkeypatch, tmp_path, changes):
    model_returning(monkeypatch, **changes)
    bench = lane.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7)
    with pytest.raises(RuntimeError):
        lane.train(bench, tmp_path / "params.txt")


@pytest.mark.parametrize("changes", [{"tap_pre": 2.0}, {"tap_post": 7.0}, {"pi_code": 64.0}, {"threshold_code": 64.0}])
def test_train_refuses_codes_out_of_range(monkeypatch, tmp_path, changes):
    model_returning(monkeypatch, **changes)
    bench = lane.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7)
    with pytest.raises(ValueError):
        lane.train(bench, tmp_path / "params.txt")


# deserialiser latency
def test_deser_latency_of_words_every_8_ui():
    start, lag, latency = 1.0e-9, 16, 253e-12
    edges = start + (8 * np.arange(10) + 7 + lag) * UI + latency
    found, spread = lane.deser_latency(edges, lag, start)
    assert found == pytest.approx(latency, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_deser_latency_wraps_on_the_prbs_period():
    start, latency = 1.0e-9, 300e-12
    edges = start + (8 * np.arange(10) + 7 + 120 - 127) * UI + latency
    found, _ = lane.deser_latency(edges, 120, start)
    assert found == pytest.approx(latency, abs=1e-15)
    early, _ = lane.deser_latency(edges, 121, start)
    assert early == pytest.approx(latency - UI, abs=1e-15)


def test_deser_latency_refuses_garbled_edges():
    with pytest.raises(ValueError):
        lane.deser_latency([1e-9], 0, 0.0)
    with pytest.raises(ValueError):
        lane.deser_latency([2e-9, 1e-9, 3e-9], 0, 0.0)
    with pytest.raises(ValueError):
        lane.deser_latency([1e-9, float("nan")], 0, 0.0)


def test_lane_deck_runs_at_the_lane_step_to_the_stop_given(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "channel", lambda name: tmp_path / f"{name}.spice")
    bench = lane.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7)
    text, vectors = lane.lane_deck(bench, 40, -4, -6, 1, 14, 2.5e-9)
    assert text.splitlines().count(f".tran {lane.STEP:.3g} 2.5e-09") == 1
    assert "pre -4/32, post -6/32, interpolator code 1, threshold code 14" in text.splitlines()[0]
    assert "v(ck2g)" in vectors


# transmitter
def behavioural_points(text):
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for name, body in re.findall(r"^(bemf[pn]) emf[pn] 0 v=pwl\(time, (.*)\)$", joined, re.MULTILINE):
        fields = [float(field) for field in body.split(",")]
        sources[name] = list(zip(fields[0::2], fields[1::2]))
    return sources


def test_transmitter_keeps_the_points_and_load_of_the_bench_tx():
    levels = tx.fir(tx.pattern("prbs7", 60), -4, -5)
    text = lane.transmitter("bench_tx", levels)
    sources = behavioural_points(text)
    points = tx.waveform(levels, t0=lane.T0)
    assert len(points) > 60
    points.append((points[-1][0] + lane.UI, points[-1][1]))
    for name, sign in (("bemfp", 1.0), ("bemfn", -1.0)):
        assert np.array(sources[name]) == pytest.approx(np.array(points) * [1.0, sign], abs=1e-18)
    lines = text.splitlines()
    assert lines[0] == ".subckt bench_tx txp txn" and lines[-1] == ".ends bench_tx"
    assert {"rsrcp emfp txp 50", "rsrcn emfn txn 50", "cpadp txp 0 200f", "cpadn txn 0 200f"} <= set(lines)
    assert "vemf" not in text


def test_transmitter_refuses_an_empty_pattern():
    with pytest.raises(ValueError):
        lane.transmitter("bench_tx", [])


def test_transmitter_matches_the_pwl_source_in_ngspice(tmp_path):
    # unequal levels and both signs, so a swapped leg, a scale or a shifted point shows
    levels = tx.fir([0, 1, 0, 0, -1, -1, 0, 1, 1, -1], -4, -6)
    (tmp_path / "sources.spice").write_text(lane.transmitter("behavioural_tx", levels)
                                            + tx.subcircuit("pwl_tx", levels, t0=lane.T0))
    # the end of every bit, where the pad has settled, and the middle of every ramp
    ends = [lane.T0 + (n + 1) * lane.UI - 15e-12 for n in range(len(levels))]
    times = [time for end in ends for time in (end, end + 15e-12)]
    measures = "\n".join(f".meas tran {name}{k} find v({name}) at={time}"
                         for k, time in enumerate(times) for name in ("behavioural", "pwl"))
    (tmp_path / "deck.sp").write_text(
        "* both bench transmitters into matched 50 ohm legs\n.include sources.spice\n"
        "xb bp bn behavioural_tx\nxp pp pn pwl_tx\n"
        "rbp bp 0 50\nrbn bn 0 50\nrpp pp 0 50\nrpn pn 0 50\n"
        "ebehavioural behavioural 0 bp bn 1\nepwl pwl 0 pp pn 1\n"
        f".tran 0.5p {times[-1] + 50e-12}\n{measures}\n.end\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+\d+)\s+=\s+(\S+)", run.stdout, re.MULTILINE)}
    assert len(found) == 2 * len(times), run.stdout + run.stderr
    for n, level in enumerate(levels):
        assert found[f"pwl{2 * n}"] == pytest.approx(0.225 * level, abs=1e-4)
    for k in range(len(times)):
        assert found[f"behavioural{k}"] == pytest.approx(found[f"pwl{k}"], abs=1e-3)


def test_lane_deck_drives_the_behavioural_transmitter_and_skips_plain_newton(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "channel", lambda name: tmp_path / f"{name}.spice")
    bench = lane.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7)
    text, _ = lane.lane_deck(bench, 40, -4, -6, 1, 14, 2.5e-9)
    lines = text.splitlines()
    assert sum(line.startswith(("bemfp ", "bemfn ")) for line in lines) == 2
    assert not any(line.startswith("vemf") for line in lines)
    assert f".option itl2={lane.SOURCE_STEP_ITERATIONS} noopiter" in lines
