"""Batch ngspice runs with their log checked."""

import re
import resource
import subprocess
from pathlib import Path

FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                      r"|no such vector|singular matrix|unable to open|too (few|many) parameters|unknown (parameter|subckt)"
                      r"|could not find")


def run(folder, name, text, env=None):
    """Writes NAME.sp in folder, runs it, and returns the log and the CPU seconds that it took.

    A non-zero exit or any failure line in the log raises, because ngspice can abort and still exit 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if found := FAILURES.search(text):
        raise RuntimeError(f"ngspice failed in {deck}: {found[0].strip()}")
    if done.returncode:
        raise RuntimeError(f"ngspice exited {done.returncode} in {deck}")
    return text, cpu
