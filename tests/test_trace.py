import re

import pytest

from laokeen import modelrun, trace

BINARY = modelrun.BINARY

SMALL = """\
20.000 release
21.482 state name=bias
21.482 pi code=0
21.482 threshold code=0
1023.482 request mode=idle pre=0 post=0
1023.482 state name=idle
1254.482 reading pattern=idle range=2 polarity=1 reference=0 code=7
1974.482 reading pattern=idle range=0 polarity=0 reference=1 code=30
2196.482 request mode=pilot_d pre=3 post=-11
2544.482 reading pattern=pilot_d range=1 polarity=0 reference=0 code=63
7335.482 trained
7977.485 pi code=63
7993.487 pi code=62
8000.000 threshold code=17
9000.125 locked
9100.000 fail cause=rp_low
9200.000 stop
"""


def test_parse_reads_back_every_value():
    events = trace.parse(SMALL)
    assert len(events) == 17
    assert events[0] == trace.Event(20.0, "release", {})
    assert events[4] == trace.Event(1023.482, "request", {"mode": "idle", "pre": 0, "post": 0})
    assert events[6].fields == {"pattern": "idle", "range": 2, "polarity": 1, "reference": 0, "code": 7}
    assert events[7].fields == {"pattern": "idle", "range": 0, "polarity": 0, "reference": 1, "code": 30}
    assert events[8].fields == {"mode": "pilot_d", "pre": 3, "post": -11}
    assert events[9].fields["code"] == 63
    assert [event.fields["code"] for event in trace.select(events, "pi")] == [0, 63, 62]
    assert trace.select(events, "threshold")[-1] == trace.Event(8000.0, "threshold", {"code": 17})
    assert trace.first_time(events, "locked") == 9000.125
    assert trace.select(events, "fail")[0].fields == {"cause": "rp_low"}
    assert trace.phases(events, 9200.0) == [(21.482, 1023.482, "bias"), (1023.482, 9200.0, "idle")]


@pytest.mark.parametrize("line", [
    "", "12.0", "x12 release", "nan release", "12.0 relase", "12.0 pi", "12.0 pi code=64", "12.0 pi code=-1",
    "12.0 pi code=1.5", "12.0 pi code=", "12.0 pi code=3 code=3", "12.0 pi code=3 range=1", "12.0 pi code 3",
    "12.0 request mode=pilot_p pre=5 post=0", "12.0 request mode=pilot_p pre=1 post=7",
    "12.0 request mode=pilot pre=1 post=0", "12.0 reading pattern=idle range=3 polarity=0 reference=0 code=1",
    "12.0 state name=sleeping", "12.0 fail", "12.0 locked now=1", "1.0 stop",
])
def test_parse_refuses_a_garbled_line(line):
    with pytest.raises(trace.TraceError):
        trace.parse(SMALL + line + "\n")


def test_cause_names_are_the_model_names_of_the_logic_codes():
    package = (trace.ROOT / "rtl" / "rx_ctrl_cfg_pkg.sv").read_text()
    top = (trace.ROOT / "model" / "model_top.sv").read_text()
    codes = {name: int(code) for name, code in re.findall(r"Cause(\w+)\s*= 3'd(\d)", package)}
    assert codes["LevelLow"] == 4 and codes["RpLow"] == 5 and len(codes) == 6
    named = {int(code): name for code, name in re.findall(r"3'd(\d):\s+return \"(\w+)\";", top)}
    assert named == dict(enumerate(trace.CAUSES))
    assert trace.CAUSES[4] == "level_low"
    assert trace.parse("1.0 fail cause=level_low\n")[0].fields == {"cause": "level_low"}
    with pytest.raises(trace.TraceError):
        trace.parse("1.0 fail cause=reference\n")


def test_read_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        trace.read(tmp_path / "none.trace")
    (tmp_path / "empty.trace").write_text("")
    with pytest.raises(trace.TraceError):
        trace.read(tmp_path / "empty.trace")
    with pytest.raises(trace.TraceError, match="locked"):
        trace.first_time(trace.parse("1.0 release\n"), "locked")


def test_unwrap_crosses_the_wrap_both_ways():
    assert trace.unwrap([61, 62, 63, 0, 1, 2]) == [61, 62, 63, 64, 65, 66]
    assert trace.unwrap([2, 1, 0, 63, 62, 61]) == [2, 1, 0, -1, -2, -3]
    assert trace.unwrap([63, 0, 63, 0, 1, 0, 63]) == [63, 64, 63, 64, 65, 64, 63]
    assert trace.unwrap([5, 7, 4]) == [5, 7, 4]
    assert trace.unwrap([0, 33]) == [0, -31]
    with pytest.raises(trace.TraceError):
        trace.unwrap([0, 32])


def test_drift_of_a_known_falling_code():
    # one step down every 9.5 ns from code 2 across the wrap, after lock at 100 ns
    text = "0.000 release\n0.000 pi code=2\n100.000 locked\n"
    for index in range(1, 11):
        text += f"{100 + 9.5 * index:.3f} pi code={(2 - index) % 64}\n"
    events = trace.parse(text + "300.000 stop\n")
    measured, after = trace.drift_after_lock(events)
    assert measured == pytest.approx(-9.5, rel=1e-9)
    assert [code for _, code in after] == list(range(1, -9, -1))
    assert trace.ns_per_step([0.0, 10.0, 20.0], [0, 2, 4]) == pytest.approx(5.0)
    with pytest.raises(trace.TraceError):
        trace.ns_per_step([0.0, 10.0, 20.0], [4, 4, 4])
    with pytest.raises(trace.TraceError):
        trace.drift_after_lock(trace.parse("0.0 pi code=1\n1.0 locked\n2.0 pi code=2\n"))


def test_expected_drift():
    assert trace.expected_ns_per_step(200.0, 62.5) == pytest.approx(-9.765625)
    assert trace.expected_ns_per_step(-100.0, 62.5) == pytest.approx(19.53125)


def test_plots_are_written(tmp_path):
    events = trace.parse(SMALL)
    trace.plot_training(events, tmp_path / "training.png", "training", "command")
    text = "0.0 release\n0.0 state name=bias\n0.0 pi code=1\n50.0 locked\n"
    text += "".join(f"{50 + 10 * index}.0 pi code={(1 - index) % 64}\n" for index in range(1, 80))
    trace.plot_cdr(trace.parse(text + "900.0 stop\n"), tmp_path / "cdr.png", "cdr", "command", 200.0, 62.5)
    for name in ("training.png", "cdr.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_trace_agrees_with_its_figures(tmp_path):
    assert not modelrun.stale(BINARY), "the model binary is older than its sources: run make model"
    values = {"params": trace.ROOT / "tests" / "cases" / "model_tt.params", "channel": "long", "seed": 1,
              "bits": 1000}
    plain = modelrun.run(tmp_path, "plain", values, binary=BINARY)
    figures, events, _ = trace.trace_run(tmp_path, "traced", values, BINARY)
    for name in modelrun.FIGURES:
        assert figures[name] == plain[name] or (figures[name] != figures[name] and plain[name] != plain[name])
    assert figures["locked"] == 1
    lock_us = (trace.first_time(events, "locked") - trace.first_time(events, "release")) / 1.0e3
    assert lock_us == pytest.approx(figures["lock_time_us"], abs=2e-4)
    last = trace.select(events, "request")[-1].fields
    assert (last["mode"], -last["pre"], last["post"]) == ("prbs7", figures["tap_pre"], figures["tap_post"])
    assert trace.select(events, "pi")[-1].fields["code"] == figures["pi_code"]
    assert trace.select(events, "threshold")[-1].fields["code"] == figures["threshold_code"]
    assert trace.select(events, "state")[-1].fields["name"] == "locked"
