import math
import stat

import pytest

from laokeen import modelrun

GOOD = """\
trained = 1
locked = 1
fail = 0
lock_time_us = 8.4125
tap_pre = -2
tap_post = -5
pi_code = 1
threshold_code = 17
status = 8195
rp_mv = 112.438
rp_code = 41
rp_range = 1
bits = 100000
errors = 0
slips = 0
- model/model_top.sv:170: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046
"""


def test_parse_reads_every_figure():
    figures = modelrun.parse(GOOD)
    assert figures["lock_time_us"] == 8.4125
    assert figures["tap_pre"] == -2
    assert figures["tap_post"] == -5
    assert figures["status"] == 8195
    assert len(figures) == len(modelrun.FIGURES)


def test_parse_keeps_a_printed_nan():
    figures = modelrun.parse(GOOD.replace("lock_time_us = 8.4125", "lock_time_us = nan"))
    assert math.isnan(figures["lock_time_us"])


@pytest.mark.parametrize("line", ["errors = none", "errors=0", "errors = 0 bits", "errors = 1.2.3", "= 4",
                                  "bits = 1e", "errors = inf"])
def test_parse_refuses_a_garbled_line(line):
    with pytest.raises(modelrun.ModelError):
        modelrun.parse(GOOD + line + "\n")


def test_parse_refuses_a_missing_figure():
    with pytest.raises(modelrun.ModelError, match="slips"):
        modelrun.parse(GOOD.replace("slips = 0\n", ""))


def test_parse_refuses_a_figure_printed_twice():
    with pytest.raises(modelrun.ModelError, match="twice"):
        modelrun.parse(GOOD + "errors = 3\n")


def test_parse_refuses_an_assertion():
    line = "[3019170000] %Error: rx_model.sv:491: Assertion failed in model_top.model: code moved from 3 to 5\n"
    with pytest.raises(modelrun.ModelError, match="Assertion failed"):
        modelrun.parse(GOOD + line)


def test_parse_asks_for_the_eye_when_told():
    with pytest.raises(modelrun.ModelError, match="eye_height_mvppd"):
        modelrun.parse(GOOD, modelrun.FIGURES + modelrun.EYE_FIGURES)


def test_plusargs_keep_order_and_refuse_spaces():
    assert modelrun.plusargs({"channel": "long", "ppm": -200}) == ["+channel=long", "+ppm=-200"]
    with pytest.raises(ValueError):
        modelrun.plusargs({"channel": "long run"})
    with pytest.raises(ValueError):
        modelrun.plusargs({"Channel": "long"})


def fake_binary(path, text, code=0):
    path.write_text("#!/bin/sh\ncat <<'END'\n" + text + "END\n" + f"exit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_run_returns_figures_and_keeps_the_log(tmp_path):
    binary = fake_binary(tmp_path / "model", GOOD)
    figures = modelrun.run(tmp_path / "run", "long", {"channel": "long"}, binary=binary)
    assert figures["bits"] == 100000
    assert figures["cpu_seconds"] >= 0
    assert (tmp_path / "run" / "long.log").read_text().splitlines()[0].endswith("+channel=long")


def test_run_raises_on_a_non_zero_exit(tmp_path):
    binary = fake_binary(tmp_path / "model", GOOD, code=1)
    with pytest.raises(modelrun.ModelError, match="exited 1"):
        modelrun.run(tmp_path, "long", {}, binary=binary)


def test_run_raises_on_a_missing_binary(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelrun.run(tmp_path, "long", {}, binary=tmp_path / "nothing")
