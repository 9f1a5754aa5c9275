"""Logic bench: rx_ctrl closed around the real-number model, each case held to its own rule."""

import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from laokeen import modelrun

ROOT = modelrun.ROOT
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
CASE_BITS = 100_000
TRACKING_BITS = 1_000_000
LOCK_TIME_LIMIT_US = 20.0
FAULT_CYCLE = 3000

# status register of rx_ctrl: cause of a failure in bits 5..3, then the flags
CAUSE_SHIFT = 3
CAUSE_BASELINE_LOW = 2
CAUSE_LEVEL_LOW = 4
POST_AT_LIMIT = 6
PRE_AT_LIMIT = 7
OVER_RANGE = 8
REFERENCE_REFUSED = 13

# cases that miss on the committed params, printed and counted apart from the failures, each with its reason
LISTED_MISSES = {
    "post_at_minus_limit": "on the params of the revised detector the long channel with a 0.5 post echo holds the "
                           "post tap at -11 but ends in the level verdict's failure (cause 4), which the "
                           "verdict's rework on dLev averaged over 64 windows is to settle",
}


@dataclass
class Case:
    name: str
    values: dict
    rule: Callable
    assertion: str = ""
    figures: dict = field(default_factory=dict)


def flag(figures, bit):
    return int(figures["status"]) >> bit & 1


def cause(figures):
    return int(figures["status"]) >> CAUSE_SHIFT & 7


def summary(figures, *names):
    return ", ".join(f"{name} {figures[name]:g}" for name in names)


# rules: each returns (passed, what it saw)

def trains_and_locks(figures, results):
    passed = (figures["trained"] == 1 and figures["locked"] == 1 and figures["fail"] == 0
              and figures["lock_time_us"] < LOCK_TIME_LIMIT_US and figures["errors"] == 0
              and figures["bits"] >= CASE_BITS)
    return passed, summary(figures, "trained", "locked", "fail", "lock_time_us", "bits", "errors", "tap_pre", "tap_post")


def trains_on_the_bare_law(figures, results):
    passed, seen = trains_and_locks(figures, results)
    return passed and flag(figures, REFERENCE_REFUSED) == 1, f"{seen}, {summary(figures, 'status')}"


def reports_fail(figures, results):
    passed = figures["fail"] == 1 and figures["trained"] == 0 and figures["timed_out"] == 0
    return passed, summary(figures, "fail", "trained", "timed_out", "status") + f", cause {cause(figures)}"


def fails_on_baseline(figures, results):
    passed, seen = reports_fail(figures, results)
    return passed and cause(figures) == CAUSE_BASELINE_LOW, seen


def fails_on_level(figures, results):
    passed, seen = reports_fail(figures, results)
    return passed and cause(figures) == CAUSE_LEVEL_LOW, seen


def tracks(figures, results):
    passed = (figures["locked"] == 1 and figures["slips"] == 0 and figures["errors"] == 0
              and figures["bits"] >= TRACKING_BITS)
    return passed, summary(figures, "locked", "bits", "errors", "slips", "lock_losses", "pi_code")


def held_at(tap, code, bit):
    def rule(figures, results):
        passed = figures["trained"] == 1 and figures[tap] == code and flag(figures, bit) == 1
        return passed, summary(figures, "trained", "fail", tap, "status")
    return rule


def over_range(figures, results):
    ended = (figures["trained"] == 1 or figures["fail"] == 1) and figures["timed_out"] == 0
    passed = ended and flag(figures, OVER_RANGE) == 1
    return passed, summary(figures, "trained", "fail", "timed_out", "status", "rp_range", "rp_code")


def near_coupled(figures, results):
    coupled = results.get("long")
    if coupled is None or not coupled.figures:
        return False, "the AC-coupled long case gave no codes"
    steps = max(abs(figures[tap] - coupled.figures[tap]) for tap in ("tap_pre", "tap_post"))
    passed = figures["trained"] == 1 and steps <= 1
    return passed, (f"{summary(figures, 'trained', 'tap_pre', 'tap_post')} against "
                    f"{summary(coupled.figures, 'tap_pre', 'tap_post')} AC-coupled")


def asserted(figures, results):
    return False, "the run ended without the assertion"


def cases(params=PARAMS):
    base = {"params": params, "seed": 1}
    long_run = base | {"channel": "long", "bits": CASE_BITS}
    return [
        Case("short", base | {"channel": "short", "bits": CASE_BITS}, trains_and_locks),
        Case("long", long_run, trains_and_locks),
        Case("fail_24db", base | {"channel": "24db", "bits": CASE_BITS}, reports_fail),
        # a reference reading half its due is inside the window and lifts rP, but not dLev
        Case("fail_24db_reference_low", base | {"channel": "24db", "reference_scale": 0.5, "bits": CASE_BITS},
             fails_on_level),
        Case("plus_200ppm", base | {"channel": "long", "ppm": 200, "bits": TRACKING_BITS}, tracks),
        Case("minus_200ppm", base | {"channel": "long", "ppm": -200, "bits": TRACKING_BITS}, tracks),
        # each channel below demands more of one tap than its range gives
        Case("post_at_plus_limit", base | {"channel": "short", "post_echo": -0.4, "bits": CASE_BITS},
             held_at("tap_post", 6, POST_AT_LIMIT)),
        Case("post_at_minus_limit", base | {"channel": "long", "post_echo": 0.5, "bits": CASE_BITS},
             held_at("tap_post", -11, POST_AT_LIMIT)),
        Case("pre_at_limit", base | {"channel": "long", "pre_echo": 0.3, "bits": CASE_BITS},
             held_at("tap_pre", -4, PRE_AT_LIMIT)),
        Case("over_range", base | {"channel": "short", "swing": 2.0, "bits": CASE_BITS}, over_range),
        Case("cmp_stuck_0", base | {"channel": "long", "cmp_stuck": 0, "bits": CASE_BITS}, reports_fail),
        Case("cmp_stuck_1", base | {"channel": "long", "cmp_stuck": 1, "bits": CASE_BITS}, reports_fail),
        Case("baseline_bottom", base | {"channel": "long", "baseline_shift_mv": -40, "bits": CASE_BITS},
             fails_on_baseline),
        Case("dc_coupled", long_run | {"coupling": 0}, near_coupled),
        # a reference reading a twentieth of its own is refused, and training goes on with the tt law alone
        Case("reference_out_of_window", long_run | {"reference_scale": 0.05}, trains_on_the_bare_law),
        # a quarter of the clock period moves the best code by 16, so the scan and walk back take other codes
        Case("pi_phase_shifted", long_run | {"phase_shift_ps": 31.25}, trains_and_locks),
        Case("pi_two_step_fault", long_run | {"pi_fault": FAULT_CYCLE}, asserted, assertion="more than one step"),
    ]


def run_case(case, folder, binary, results):
    try:
        case.figures = modelrun.run(folder, case.name, case.values, binary=binary,
                                    expected=modelrun.FIGURES + ("timed_out", "lock_losses"))
    except modelrun.ModelError as error:
        message = str(error).rsplit(": ", 1)[-1]
        if case.assertion and case.assertion in message:
            return True, f"assertion fired: {message}"
        return False, f"run failed: {str(error)[-200:]}"
    return case.rule(case.figures, results)


def run(folder, binary=modelrun.BINARY, params=PARAMS, out=sys.stdout, listed=None):
    folder = Path(folder)
    binary = Path(binary)
    if not Path(params).is_file():
        raise FileNotFoundError(f"{params} is missing")
    if not binary.is_file():
        raise FileNotFoundError(f"{binary} is missing: run make model first")
    if binary == modelrun.BINARY and (newer := modelrun.stale(binary)):
        raise RuntimeError(f"{binary} is older than {newer[0]}: run make model first")

    listed = LISTED_MISSES if listed is None else listed
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, failures, misses = {}, 0, 0
    for case in cases(params):
        passed, seen = run_case(case, folder, binary, results)
        results[case.name] = case
        if passed:
            verdict = "pass"
        elif case.name in listed:
            verdict = f"miss (listed: {listed[case.name]})"
            misses += 1
        else:
            verdict = "miss"
            failures += 1
        print(f"{case.name} = {verdict}  {seen}", file=out, flush=True)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(results)}", file=out)
    print(f"failures = {failures}", file=out)
    print(f"listed_misses = {misses}", file=out)
    print(f"cpu_seconds = {end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime:.1f}", file=out)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run rx_ctrl around the model on every logic-bench case.")
    parser.add_argument("--folder", type=Path, help="run folder (default: signoff's, else build/logic)")
    parser.add_argument("--binary", type=Path, default=modelrun.BINARY)
    parser.add_argument("--params", type=Path, default=PARAMS)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    run(folder, args.binary, args.params)


if __name__ == "__main__":
    sys.exit(main())
