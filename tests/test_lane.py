import io

import numpy as np
import pytest

from laokeen import lane

UI = lane.UI


def pulse_from_cursors(cursors, peak_at=1e-9, step=0.25e-12):
    """Piecewise-linear pulse through the given cursors, one UI apart."""
    time = np.arange(0, peak_at + 14 * UI, step)
    every = {k: cursors.get(k, 0.0) for k in range(-6, 14)}
    knots = [peak_at + k * UI for k in every]
    return time, np.interp(time, knots, list(every.values()), left=0.0, right=0.0)


CHANNEL = {-2: 0.0, -1: 0.08, 0: 1.0, 1: 0.3, 2: 0.05, 3: 0.0}


# cursors
def test_cursors_known_pulse():
    time, response = pulse_from_cursors(CHANNEL)
    found, delay = lane.cursors(time, response)
    for k in range(-2, 4):
        assert found[k] == pytest.approx(CHANNEL[k], abs=1e-9)
    assert delay == pytest.approx(1e-9 - lane.T0, abs=0.5e-12)


def test_cursors_pre_and_post_not_swapped():
    time, response = pulse_from_cursors({-1: 0.3, 0: 1.0, 1: 0.1})
    found, _ = lane.cursors(time, response)
    assert found[-1] == pytest.approx(0.3) and found[1] == pytest.approx(0.1)


def test_cursors_reject_inverted_pulse():
    time, response = pulse_from_cursors(CHANNEL)
    with pytest.raises(RuntimeError):
        lane.cursors(time, -response)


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


# interpolator code
def test_miss_wraps_by_one_ui():
    assert lane.miss(10e-12, 5e-12) == pytest.approx(5e-12)
    assert lane.miss(5e-12, 10e-12) == pytest.approx(-5e-12)
    assert lane.miss(10e-12 + UI, 5e-12) == pytest.approx(5e-12)
    assert lane.miss(60e-12, 0.0) == pytest.approx(-2.5e-12)


def test_interpolate_across_wrap():
    period = 125e-12
    measured = {code: (code * period / 64 + 120e-12) % period for code in range(0, 64, 4)}
    delays = lane.interpolate(measured, 4)
    assert len(delays) == 64
    for code in range(64):
        expected = (code * period / 64 + 120e-12) % period
        assert (delays[code] - expected + period / 2) % period - period / 2 == pytest.approx(0, abs=1e-15)


def test_interpolate_rejects_reversal():
    measured = {code: code * 125e-12 / 64 for code in range(0, 64, 4)}
    measured[8], measured[12] = measured[12], measured[8]
    with pytest.raises(RuntimeError):
        lane.interpolate(measured, 4)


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


def test_training_ports_drive_the_threshold_code_lsb_first():
    ports = lane.training_ports(5).split()
    assert ports[8] == "pk_q"
    assert ports[9:15] == ["0"] * 6
    assert ports[15:] == ["vdd_pk", "0", "vdd_pk", "0", "0", "0"]
    assert ports[:8] == ["0"] * 8


def test_training_ports_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        lane.training_ports(64)
    with pytest.raises(ValueError):
        lane.training_ports(-1)


def test_afe_instance_matches_the_rx_afe_ports():
    from laokeen import rlbench
    ports = rlbench.subckt_ports(lane.spice_level("rx_afe").read_text(), "rx_afe")
    nodes = lane.afe_instance("xafe").split()[1:-1]
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes))["th0"] == "0"
    assert dict(zip(ports, nodes))["vdd_pk"] == "vdd_pk"
