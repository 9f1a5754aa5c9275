import re

import numpy as np
import pytest

from laokeen import channel


@pytest.fixture(scope="module")
def long_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ch_long")
    target = channel.CHANNELS["ch_long"]
    ladder = channel.fit_ladder(target)
    path = folder / "ch_long.spice"
    path.write_text(channel.netlist(ladder, channel.delay_cut(target)))
    return path


def scale_value(text, element, factor):
    def replace(match):
        return f"{match.group(1)}{float(match.group(2)) * factor:.6e}"
    changed = re.sub(rf"^({element} \S+ \S+ )(\S+)", replace, text, flags=re.M)
    assert changed != text
    return changed


# telegrapher target

def test_lossless_matched_line_has_unit_gain_and_flight_delay():
    line = channel.Line(eps=4.0, tand=0.0, rdc=0.0, rskin=0.0)
    frequency = np.array([0.5e9, 8e9, 16e9])
    s21 = channel.line_s21(frequency, line, 0.15)
    flight = 0.15 * 2.0 / channel.LIGHT
    assert np.allclose(np.abs(s21), 1.0, atol=1e-9)
    assert np.allclose(np.angle(s21 * np.exp(2j * np.pi * frequency * flight)), 0.0, atol=1e-6)
    delay = channel.group_delay(8e9, lambda f: channel.line_s21(f, line, 0.15))
    assert delay == pytest.approx(flight, rel=1e-6)


def test_loss_grows_with_length_and_frequency():
    line = channel.BACKPLANE
    assert channel.loss_db(channel.line_s21(8e9, line, 0.2)) > channel.loss_db(channel.line_s21(8e9, line, 0.1))
    assert channel.loss_db(channel.line_s21(8e9, line, 0.1)) > channel.loss_db(channel.line_s21(4e9, line, 0.1))


@pytest.mark.parametrize("name, loss", [("ch_short", 4.0), ("ch_long", 14.0), ("ch_24db", 24.0)])
def test_target_loss_at_nyquist(name, loss):
    s21 = channel.target_s21(np.array([8e9]), channel.CHANNELS[name])
    assert channel.loss_db(s21)[0] == pytest.approx(loss, abs=0.01)


def test_long_channel_is_dielectric_heavy():
    target = channel.CHANNELS["ch_long"]
    length = channel.channel_length(target)
    conductor = channel.Line(target.line.eps, 0.0, target.line.rdc, target.line.rskin)
    dielectric = channel.Line(target.line.eps, target.line.tand, 0.0, 0.0)
    assert (channel.loss_db(channel.line_s21(8e9, dielectric, length))
            > 1.5 * channel.loss_db(channel.line_s21(8e9, conductor, length)))


def test_worst_return_loss_in_either_order():
    good, bad = np.array([0.01, 0.02]), np.array([0.1, 0.01])
    assert channel.return_loss(good, bad) == pytest.approx(20.0)
    assert channel.return_loss(bad, good) == pytest.approx(20.0)


def test_target_pulse_of_a_pure_delay():
    flight = 0.6e-9
    time = np.arange(0.0, 2e-9, 0.25e-12)
    centre = channel.PULSE_START + channel.PULSE_EDGE / 2 + channel.UI / 2 + flight
    for shift in (0.0, 0.1e-9):
        pulse = channel.target_pulse(lambda f: np.exp(-2j * np.pi * f * flight), time, shift=shift)
        above = time[pulse > 0.25]
        assert pulse.max() == pytest.approx(0.5, abs=0.005)
        assert pulse.min() == pytest.approx(0.0, abs=0.005)
        assert above.mean() == pytest.approx(centre - shift, abs=0.5e-12)
        assert len(above) * 0.25e-12 == pytest.approx(channel.UI, abs=1e-12)


# emitted netlist checks

def test_fitted_long_channel_passes(long_netlist, tmp_path):
    figures, failures = channel.check_channel(long_netlist, channel.CHANNELS["ch_long"], tmp_path)
    assert failures == []
    assert figures["loss_8ghz_db"] == pytest.approx(14.0, abs=channel.LOSS_TOLERANCE_DB)
    assert figures["pulse_error_pct"] < channel.PULSE_TOLERANCE_PCT
    assert figures["delay_ns"] == pytest.approx(1.2, abs=0.01)
    assert 30 < figures["postcursor1_pct"] < 60


def test_doubled_skin_resistor_fails(long_netlist, tmp_path):
    path = tmp_path / "ch_long.spice"
    path.write_text(scale_value(long_netlist.read_text(), "rk1_3", 2.0))
    _, failures = channel.check_channel(path, channel.CHANNELS["ch_long"], tmp_path / "run")
    assert failures


def test_swapped_receive_legs_fail(long_netlist, tmp_path):
    path = tmp_path / "ch_long.spice"
    text = long_netlist.read_text().replace("xp txp rxp", "xp txp rxn").replace("xn txn rxn", "xn txn rxp")
    path.write_text(text)
    figures, failures = channel.check_channel(path, channel.CHANNELS["ch_long"], tmp_path / "run")
    assert failures
    assert figures["pulse_error_pct"] > 100


def test_delay_one_ui_late_fails(long_netlist, tmp_path):
    text = long_netlist.read_text()
    delay = float(re.search(r"td=(\S+)", text).group(1))
    path = tmp_path / "ch_long.spice"
    path.write_text(text.replace(f"td={delay:.6e}", f"td={delay + channel.UI:.6e}"))
    _, failures = channel.check_channel(path, channel.CHANNELS["ch_long"], tmp_path / "run")
    assert any("pulse" in failure for failure in failures)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.check_channel(tmp_path / "ch_long.spice", channel.CHANNELS["ch_long"], tmp_path / "run")


def test_garbled_element_raises(long_netlist, tmp_path):
    path = tmp_path / "ch_long.spice"
    path.write_text(re.sub(r"^rk1_2 .*$", "rk1_2 a1_", long_netlist.read_text(), flags=re.M))
    with pytest.raises(channel.ChannelError):
        channel.check_channel(path, channel.CHANNELS["ch_long"], tmp_path / "run")


def test_truncated_netlist_raises(long_netlist, tmp_path):
    path = tmp_path / "ch_long.spice"
    text = long_netlist.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(channel.ChannelError):
        channel.check_channel(path, channel.CHANNELS["ch_long"], tmp_path / "run")


def test_wrong_subcircuit_name_raises(long_netlist, tmp_path):
    path = tmp_path / "ch_long.spice"
    path.write_text(long_netlist.read_text())
    with pytest.raises(channel.ChannelError):
        channel.check_channel(path, channel.CHANNELS["ch_short"], tmp_path / "run")


def test_command_writes_and_checks_every_channel(tmp_path, capsys):
    assert channel.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in channel.CHANNELS:
        text = (tmp_path / f"{name}.spice").read_text()
        assert text.splitlines()[0].startswith("*") and "laokeen.channel" in text.splitlines()[0]
        assert f".subckt {name} txp txn rxp rxn" in text
        assert "rscale" not in text and "cscale" not in text
        value = float(re.search(rf"^{name}_loss_8ghz_db = (\S+)", printed, re.M).group(1))
        assert value == pytest.approx(channel.CHANNELS[name].loss_db, abs=channel.LOSS_TOLERANCE_DB)
        assert re.search(rf"^{name}_pulse_error_pct = ", printed, re.M)
    assert not any(path.name.startswith("check_") for path in tmp_path.iterdir())
