import re
import subprocess

import pytest

from laokeen import tx


def pwl_sources(text):
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for name, body in re.findall(r"^(v\w+) \w+ 0 pwl\((.*)\)$", joined, re.MULTILINE):
        fields = body.split()
        times = [float(field.removesuffix("p")) * 1e-12 for field in fields[0::2]]
        sources[name] = list(zip(times, map(float, fields[1::2])))
    if not sources:
        raise ValueError("no PWL source found")
    return sources


def value_at(points, time):
    for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
        if t_a <= time <= t_b:
            return v_a + (v_b - v_a) * (time - t_a) / (t_b - t_a)
    if time >= points[-1][0]:
        return points[-1][1]
    return points[0][1]


def crossing(points, volts):
    for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
        if min(v_a, v_b) <= volts <= max(v_a, v_b) and v_a != v_b:
            return t_a + (t_b - t_a) * (volts - v_a) / (v_b - v_a)
    raise ValueError(f"no crossing of {volts} V")


# prbs7

def test_prbs7_period_and_balance():
    bits = tx.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert len(set(bits)) == 2


def test_prbs7_first_bits_and_recurrence():
    bits = tx.prbs7(127)
    assert "".join(map(str, bits[:28])) == "0000001000001100001010001111"
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 127))


def test_prbs7_seeds_give_shifts_of_one_sequence():
    reference = "".join(map(str, tx.prbs7(254)))
    for seed in (0x01, 0x2A, 0x55):
        assert "".join(map(str, tx.prbs7(127, seed))) in reference


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        tx.prbs7(10, seed)


# patterns

@pytest.mark.parametrize("name", ["pilot_p", "pilot_d"])
def test_pilot_period_and_zero_mean(name):
    symbols = tx.pattern(name, 96)
    assert symbols[:32] == symbols[32:64] == symbols[64:]
    assert sum(symbols[:32]) == 0
    assert symbols[:32].count(1) == symbols[:32].count(-1) == 1


def test_pilot_layout():
    pilot_p = tx.pattern("pilot_p", 32)
    pilot_d = tx.pattern("pilot_d", 32)
    assert pilot_p[0] == 1 and pilot_p[16] == -1
    assert pilot_d[:2] == [-1, 1]
    assert pilot_p.count(0) == pilot_d.count(0) == 30


def test_prbs7_and_idle_patterns():
    assert tx.pattern("prbs7", 127) == [2 * bit - 1 for bit in tx.prbs7(127)]
    assert tx.pattern("idle", 5) == [0] * 5
    assert len(tx.pattern("pilot_p", 45)) == 45


@pytest.mark.parametrize("name, count", [("prbs7", 0), ("idle", -3), ("pilot_q", 32), ("prbs7", 2.0)])
def test_pattern_rejects_bad_request(name, count):
    with pytest.raises(ValueError):
        tx.pattern(name, count)


# fir

def test_fir_cursor_order():
    assert tx.fir([0, 0, 1, 0, 0], -4, -6) == [0, -4 / 32, 22 / 32, -6 / 32, 0]
    assert tx.fir([0, 0, 1, 0, 0], 0, 6) == [0, 0, 26 / 32, 6 / 32, 0]
    assert tx.fir([0, 0, -1, 0, 0], -3, 0) == [0, 3 / 32, -29 / 32, 0, 0]


def test_fir_main_tap():
    for pre in range(-4, 1):
        for post in range(-11, 7):
            levels = tx.fir([0, 1, 0], pre, post)
            assert levels == [pre / 32, 1 - abs(pre) / 32 - abs(post) / 32, post / 32]


def test_fir_steady_level_and_edges():
    levels = tx.fir([1, 1, 1, -1, -1, -1], -2, -6)
    assert levels == [level / 32 for level in (22, 16, 20, -28, -16, -18)]


@pytest.mark.parametrize("pre, post", [(1, 0), (-5, 0), (0, -12), (0, 7), (-6, -4), (-1.0, 0), (True, 0)])
def test_fir_rejects_codes(pre, post):
    with pytest.raises(ValueError):
        tx.fir([0, 1, 0], pre, post)


@pytest.mark.parametrize("symbols", [[], [0, 2, 0], [0, 0.5], [True]])
def test_fir_rejects_symbols(symbols):
    with pytest.raises(ValueError):
        tx.fir(symbols, 0, 0)


# waveform and subcircuit

def test_pwl_edges_and_levels():
    levels = tx.fir([0, 1, 1, -1, 0, 1, -1, -1], -2, -5)
    points = pwl_sources(tx.subcircuit("bench_tx", levels))["vemfp"]
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))

    for n, level in enumerate(levels):
        centre = tx.T0 + (n + 0.5) * tx.UI
        assert value_at(points, centre) == pytest.approx(0.225 * level, abs=1e-4)

    for n in range(1, len(levels)):
        low, high = sorted((0.225 * levels[n - 1], 0.225 * levels[n]))
        if low == high:
            continue
        window = [p for p in points if abs(p[0] - (tx.T0 + n * tx.UI)) < tx.UI / 2]
        t20 = crossing(window, low + 0.2 * (high - low))
        t80 = crossing(window, low + 0.8 * (high - low))
        t50 = crossing(window, (low + high) / 2)
        assert abs(t80 - t20) == pytest.approx(15e-12, abs=0.5e-12)
        assert t50 == pytest.approx(tx.T0 + n * tx.UI, abs=0.1e-12)


def test_pwl_emits_only_changes():
    levels = tx.fir([1, 1, 1, 0, 0, -1], 0, 0)
    points = tx.waveform(levels)
    assert len(points) == 1 + 2 * 3
    assert tx.waveform([0, 0, 0]) == [(0.0, 0.0)]
    assert points[0] == (0.0, 0.0)


def test_emf_is_twice_launched():
    sources = pwl_sources(tx.subcircuit("bench_tx", [1.0, 1.0]))
    assert sources["vemfp"][-1][1] == pytest.approx(0.225, abs=1e-6)
    assert sources["vemfn"][-1][1] == pytest.approx(-0.225, abs=1e-6)
    assert sources["vemfp"][0][1] == sources["vemfn"][0][1] == 0.0


def test_subcircuit_into_matched_load(tmp_path):
    levels = tx.fir([0, 1, 0, 0, -1, -1, 0, 1], -4, -6)
    (tmp_path / "tx.spice").write_text(tx.subcircuit("bench_tx", levels))
    ends = [tx.T0 + (n + 1) * tx.UI - 15e-12 for n in range(len(levels))]
    measures = "\n".join(f".meas tran level{n} find v(diff) at={end}" for n, end in enumerate(ends))
    (tmp_path / "deck.sp").write_text(
        "* bench tx into matched 50 ohm legs\n.include tx.spice\nxtx txp txn bench_tx\n"
        "rloadp txp 0 50\nrloadn txn 0 50\nediff diff 0 txp txn 1\n"
        f".tran 0.1p {ends[-1] + 50e-12}\n{measures}\n.end\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    found = dict(re.findall(r"^(level\d+)\s+=\s+(\S+)", run.stdout, re.MULTILINE))
    assert len(found) == len(levels), run.stdout + run.stderr
    for n, level in enumerate(levels):
        assert float(found[f"level{n}"]) == pytest.approx(0.225 * level, abs=1e-4)


@pytest.mark.parametrize("kwargs", [dict(t0=10e-12), dict(edge_2080=40e-12), dict(edge_2080=0.0)])
def test_waveform_rejects_timing(kwargs):
    with pytest.raises(ValueError):
        tx.waveform([1.0], **kwargs)


def test_subcircuit_text():
    text = tx.subcircuit("bench_tx", tx.fir(tx.pattern("prbs7", 1000), -2, -6))
    lines = text.splitlines()
    assert lines[0] == ".subckt bench_tx txp txn"
    assert lines[-1] == ".ends bench_tx"
    assert max(map(len, lines)) <= 200
    assert {"rsrcp emfp txp 50", "rsrcn emfn txn 50", "cpadp txp 0 200f", "cpadn txn 0 200f"} <= set(lines)
    for name in ("", "1tx", "bench tx"):
        with pytest.raises(ValueError):
            tx.subcircuit(name, [0.0])


# command line

def test_command_line(tmp_path):
    out = tmp_path / "tx.spice"
    tx.main(["--pattern", "prbs7", "--bits", "200", "--pre", "-2", "--post", "-6", "--name", "bench_tx",
             str(out)])
    sources = pwl_sources(out.read_text())
    expected = tx.fir(tx.pattern("prbs7", 200), -2, -6)
    assert value_at(sources["vemfp"], tx.T0 + 150.5 * tx.UI) == pytest.approx(0.225 * expected[150], abs=1e-6)

    tx.main(["--symbols=-1,0,+1", str(out)])
    points = pwl_sources(out.read_text())["vemfp"]
    assert [value_at(points, tx.T0 + (n + 0.5) * tx.UI) for n in range(3)] == pytest.approx([-0.225, 0, 0.225])


@pytest.mark.parametrize("text", ["", "1,2", "1;0", "0,,1", "a", "1.0,0"])
def test_garbled_symbols(text, tmp_path):
    with pytest.raises(ValueError):
        tx.parse_symbols(text)
    with pytest.raises(SystemExit) as error:
        tx.main([f"--symbols={text}", str(tmp_path / "tx.spice")])
    assert error.value.code != 0
    assert not (tmp_path / "tx.spice").exists()


@pytest.mark.parametrize("argv", [["--pattern", "prbs7", "--bits", "0"], ["--pattern", "prbs7"],
                                  ["--pattern", "idle", "--bits", "8", "--pre", "-5"]])
def test_command_line_rejects(argv, tmp_path):
    with pytest.raises(SystemExit) as error:
        tx.main(argv + [str(tmp_path / "tx.spice")])
    assert error.value.code != 0
