import shutil
import subprocess

import pytest

from laokeen import resetbench

GOOD = """cycles = 400
width = 99
samples = 815
register_reads = 400
unknown_outputs = 0
"""


def test_parse_reads_every_figure():
    figures = resetbench.parse(GOOD)
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] == 815


def test_parse_reads_a_count():
    figures = resetbench.parse(GOOD.replace("unknown_outputs = 0", "unknown_outputs = 16"))
    assert figures["unknown_outputs"] == 16


@pytest.mark.parametrize("text", [
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD.replace("unknown_outputs = 0", "unknown_outputs = x"),
    GOOD.replace("unknown_outputs = 0", "unknown_outputs = 0.5"),
    GOOD.replace("unknown_outputs = 0", "unknown_outputs = 120"),
    GOOD + "unknown_outputs = 0\n",
    GOOD.replace("cycles = 400", "cycles = 40"),
    GOOD.replace("samples = 815", "samples = 300"),
    "",
])
def test_parse_refuses_a_missing_garbled_or_short_run(text):
    with pytest.raises(resetbench.ResetBenchError):
        resetbench.parse(text)


def test_sources_put_packages_first(tmp_path):
    shutil.copytree(resetbench.ROOT / "rtl", tmp_path / "rtl")
    names = [path.name for path in resetbench.sources(tmp_path / "rtl")]
    assert names[:2] == list(resetbench.PACKAGES)
    (tmp_path / "rtl" / "rx_ctrl_pkg.sv").unlink()
    with pytest.raises(resetbench.ResetBenchError):
        resetbench.sources(tmp_path / "rtl")


def test_committed_rtl_resets_every_output(tmp_path):
    figures, _ = resetbench.run(tmp_path)
    assert figures["unknown_outputs"] == 0


def test_planted_unreset_register_is_counted(tmp_path):
    shutil.copytree(resetbench.ROOT / "rtl", tmp_path / "copy" / "rtl")
    patch = resetbench.ROOT / "tests" / "cases" / "reset_data_unreset.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path / "copy"), "-i", str(patch)], check=True)
    figures, text = resetbench.run(tmp_path / "run", rtl=tmp_path / "copy" / "rtl")
    assert figures["unknown_outputs"] == 16
    assert "unknown output at" in text


def test_broken_rtl_fails(tmp_path):
    shutil.copytree(resetbench.ROOT / "rtl", tmp_path / "rtl")
    target = tmp_path / "rtl" / "rx_regs.sv"
    target.write_text(target.read_text().replace("endmodule", ""))
    with pytest.raises(resetbench.ResetBenchError):
        resetbench.run(tmp_path / "run", rtl=tmp_path / "rtl")


def test_main_exits_non_zero_on_failure(tmp_path, capsys):
    (tmp_path / "rtl").mkdir()
    assert resetbench.main(["--folder", str(tmp_path / "run"), "--rtl", str(tmp_path / "rtl")]) == 1
