import numpy as np
import pytest

from laokeen import deser_check

VDD = 0.7
STEP = 1e-12
BIT = 62.5e-12
WORD = 500e-12


def square(time, period, rise_at):
    return np.where(((time - rise_at) % period) < period / 2, VDD, 0.0)


def held(time, changes, values):
    """A signal that takes values[i] from changes[i] on."""
    index = np.searchsorted(changes, time, side="right") - 1
    return np.where(index >= 0, VDD * np.asarray(values)[np.clip(index, 0, None)], 0.0)


def waves(data, error, first=3, lead=250e-12, skew=None, stop=4.2e-9):
    """Ideal slicer streams and deserialiser words, each output changing lead before a ck2g edge."""
    time = np.arange(0, stop, STEP)
    result = {"time": time, "vdd_deser": np.full_like(time, VDD), "ck": square(time, 2 * BIT, 0.0)}
    changes = np.arange(len(data)) * BIT + 40e-12
    for stream, bits in (("d", data), ("e", error)):
        result[f"{stream}even"] = held(time, changes[0::2], bits[0::2])
        result[f"{stream}odd"] = held(time, changes[1::2], bits[1::2])
    edges = 1.0e-9 + 80e-12 + WORD * np.arange(int(np.ceil((stop - 1.0e-9) / WORD)))
    result["ck2g"] = square(time, WORD, edges[0])
    for k in range(8):
        change = edges - (lead if skew is None else skew(k, np.arange(len(edges))))
        for stream, bits in (("d", data), ("e", error)):
            index = first + 8 * np.arange(len(edges)) + k
            result[f"{stream}{k}"] = held(time, change, np.asarray(bits)[index])
    return result


@pytest.fixture
def bits():
    generator = np.random.default_rng(7)
    return generator.integers(0, 2, 80), generator.integers(0, 2, 80)


def test_clean_words(bits):
    figures = deser_check.check(waves(*bits))
    assert figures["wrong_bits"] == 0
    assert figures["bits"] == 16 * figures["words"] and figures["words"] >= 5
    assert figures["setup_ps"] == pytest.approx(250, abs=2)
    assert figures["hold_ps"] == pytest.approx(250, abs=2)
    assert figures["setup_margin_ps"] == pytest.approx(190, abs=2)


def test_boundary_follows_the_first_bit(bits):
    assert deser_check.check(waves(*bits, first=3))["boundary"] != deser_check.check(waves(*bits, first=6))["boundary"]


def test_swapped_outputs_are_counted(bits):
    signals = waves(*bits)
    signals["d0"], signals["d1"] = signals["d1"], signals["d0"]
    figures = deser_check.check(signals)
    assert figures["wrong_bits"] > 0
    assert figures["wrong_bits"] % 2 == 0


def test_error_word_must_share_the_boundary(bits):
    data, error = bits
    signals = waves(data, error)
    shifted = waves(data, np.roll(error, -1))
    for k in range(8):
        signals[f"e{k}"] = shifted[f"e{k}"]
    assert deser_check.check(signals)["wrong_bits"] > 0


def test_late_change_cuts_setup(bits):
    figures = deser_check.check(waves(*bits, lead=40e-12))
    assert figures["setup_ps"] == pytest.approx(40, abs=2)
    assert figures["setup_margin_ps"] == pytest.approx(-20, abs=2)
    assert figures["hold_ps"] == pytest.approx(460, abs=2)


@pytest.mark.parametrize("order", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_worst_setup_in_either_order(bits, order):
    figures = deser_check.check(waves(*bits, skew=lambda k, word: np.where(word % 2, order[0], order[1])))
    assert figures["setup_ps"] == pytest.approx(100, abs=2)
    assert figures["hold_ps"] == pytest.approx(300, abs=2)


def test_missing_output_fails(bits):
    signals = waves(*bits)
    del signals["e7"]
    with pytest.raises(ValueError, match="e7"):
        deser_check.check(signals)


def test_too_few_words_fail(bits):
    with pytest.raises(ValueError, match="ck2g"):
        deser_check.check(waves(*bits, stop=2.2e-9))


def test_file_round_trip_and_garbled_file(bits, tmp_path):
    signals = waves(*bits)
    names = list(signals)
    table = np.column_stack([signals[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    path = tmp_path / "deser_words.txt"
    np.savetxt(path, table, header=header, comments="")
    assert deser_check.check(deser_check.load(path))["wrong_bits"] == 0

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(header + "\n" + "0 1 nonsense\n" * 5)
    with pytest.raises(ValueError):
        deser_check.load(garbled)
    with pytest.raises(FileNotFoundError):
        deser_check.load(tmp_path / "absent.txt")
