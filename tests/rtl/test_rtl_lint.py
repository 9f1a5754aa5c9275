import shutil
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parents[2] / "rtl"


def test_verilator_lint_is_clean_in_file_name_order():
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed, so the lint cannot run"
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    assert len(sources) >= 10
    result = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "rx_ctrl", *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr
