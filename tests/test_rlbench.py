import math

import numpy as np
import pytest

from laokeen import rlbench

AFE = """* front end
.subckt rx_afe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en vdd_term vdd_bias
+ vdd_ctle vdd_slc vss
xterm padp padn vdd_term vss rx_term
.ends rx_afe
"""


def pad_impedance(frequency, ohms_per_side, farads_per_side):
    """Differential impedance of two sides of R parallel C."""
    omega = 2 * math.pi * np.asarray(frequency)
    return 2 * ohms_per_side / (1 + 1j * omega * ohms_per_side * farads_per_side)


# ports

def test_subckt_ports_follow_continuation():
    ports = rlbench.subckt_ports(AFE, "rx_afe")
    assert ports[:2] == ["padp", "padn"] and ports[-3:] == ["vdd_ctle", "vdd_slc", "vss"]
    assert len(ports) == 17


def test_subckt_ports_missing():
    with pytest.raises(ValueError):
        rlbench.subckt_ports(AFE, "pkdet")


def test_connections_by_role():
    nodes = rlbench.connections(rlbench.subckt_ports(AFE, "rx_afe"))
    assert nodes[:4] == ["padp", "padn", "ck", "ckb"]
    assert nodes[11] == "vdd_bias" and nodes[-1] == "0"
    assert "out_vref" in nodes


def test_connections_refuse_an_unknown_port():
    with pytest.raises(ValueError, match="pk_spare"):
        rlbench.connections(["padp", "padn", "pk_spare", "vss"])


def test_connections_need_both_pads():
    with pytest.raises(ValueError):
        rlbench.connections(["padp", "ck", "vss"])


def test_deck_drives_the_pads(tmp_path):
    afe = tmp_path / "rx_afe.spice"
    afe.write_text(AFE)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    text = rlbench.deck(header, header, afe, "0", "rl.txt")
    instance = [line for line in text.splitlines() if line.startswith("xafe ")][0]
    assert instance.split()[1:3] == ["padp", "padn"] and instance.endswith(" rx_afe")
    assert "vsensep sensep padp 0" in text and ".ac lin 80 1e+08 8e+09" in text


# return loss

@pytest.mark.parametrize("ohms, expected", [(150.0, 20 * math.log10(5)), (50.0, 20 * math.log10(3)),
                                            (100 - 50j, -20 * math.log10(abs(-50j / (200 - 50j))))])
def test_return_loss_known(ohms, expected):
    assert rlbench.return_loss_db([ohms])[0] == pytest.approx(expected, abs=1e-9)


def test_return_loss_matched_is_infinite():
    assert np.isinf(rlbench.return_loss_db([100.0])[0])


def test_return_loss_of_the_pad_alone():
    # 50 ohm and 200 fF per side: 12.26 dB at 8 GHz against 100 ohm differential
    loss = rlbench.return_loss_db(pad_impedance([8e9], 50, 200e-15))[0]
    assert loss == pytest.approx(12.26, abs=0.01)


def test_return_loss_rejects_bad_input():
    with pytest.raises(ValueError):
        rlbench.return_loss_db([])
    with pytest.raises(ValueError):
        rlbench.return_loss_db([np.nan])
    with pytest.raises(ValueError):
        rlbench.return_loss_db([100.0], reference=0)


# worst in band

def test_worst_at_the_top_of_the_band():
    frequency = np.linspace(0.1e9, 8e9, 80)
    loss, at = rlbench.worst(frequency, rlbench.return_loss_db(pad_impedance(frequency, 57.5, 260e-15)))
    assert at == pytest.approx(8e9) and loss == pytest.approx(9.46, abs=0.01)


@pytest.mark.parametrize("values", [[12.0, 9.0, 15.0], [15.0, 9.0, 12.0], [9.0, 12.0, 15.0], [15.0, 12.0, 9.0]])
def test_worst_picks_the_least_in_either_order(values):
    frequency = np.array([0.1e9, 4e9, 8e9])
    loss, at = rlbench.worst(frequency, values)
    assert loss == 9.0 and at == frequency[values.index(9.0)]


def test_worst_ignores_points_outside_the_band():
    loss, at = rlbench.worst([0.05e9, 0.1e9, 8e9, 9e9], [3.0, 12.0, 10.0, 2.0])
    assert (loss, at) == (10.0, 8e9)


def test_worst_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        rlbench.worst([0.1e9, 4e9], [12.0, 10.0])
    with pytest.raises(ValueError):
        rlbench.worst([1e9, 8e9], [12.0, 10.0])


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError):
        rlbench.worst([0.1e9, 8e9], [12.0, np.nan])
    with pytest.raises(ValueError):
        rlbench.worst([8e9, 0.1e9], [12.0, 10.0])
    with pytest.raises(ValueError):
        rlbench.worst([0.1e9, 8e9], [12.0])


# impedance file

def test_read_impedance(tmp_path):
    path = tmp_path / "rl.txt"
    path.write_text(" frequency zin_re zin_im\n 1e8 100 -1\n 8e9 78 -42\n")
    frequency, impedance = rlbench.read_impedance(path)
    assert list(frequency) == [1e8, 8e9] and impedance[1] == 78 - 42j


@pytest.mark.parametrize("text", ["", "frequency zin_im zin_re\n1 2 3\n4 5 6\n", "frequency zin_re zin_im\n1 2 3\n",
                                  "frequency zin_re zin_im\n1 2 3\n4 5\n", "frequency zin_re zin_im\n1 2 3\n4 x 6\n"])
def test_read_impedance_garbled(tmp_path, text):
    path = tmp_path / "rl.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rlbench.read_impedance(path)


def test_read_impedance_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        rlbench.read_impedance(tmp_path / "none.txt")
