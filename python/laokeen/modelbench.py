"""Model bench: training, lock and frequency offset on the real-number model with this corner's block parameters."""

import argparse
import functools
import math
import sys
from pathlib import Path

from laokeen import characterise, corners, modelrun

BITS = 1_000_000
SEED = 1
CASES = {
    "short": {"channel": "short"},
    "long": {"channel": "long"},
    "24db": {"channel": "24db"},
    "plus_200ppm": {"channel": "long", "ppm": 200},
    "minus_200ppm": {"channel": "long", "ppm": -200},
}
CODES = ("tap_pre", "tap_post", "pi_code", "threshold_code")

stage = functools.partial(characterise.stage, prefix="model")


def flag(value):
    return 1 if value == 1 else 0


def trained(result):
    """1 when a run trained, locked and reported no failure."""
    return flag(result["trained"]) & flag(result["locked"]) & (1 - flag(result["fail"]))


def figures(results):
    """The bench's figures from the model's figures of each case."""
    missing = [case for case in CASES if case not in results]
    if missing:
        raise ValueError(f"no model run for {', '.join(missing)}")
    found = {}
    for channel in ("short", "long"):
        result = results[channel]
        found[f"trained_{channel}"] = trained(result)
        found[f"lock_time_{channel}_us"] = result["lock_time_us"] if trained(result) else math.nan
    found["fail_24db"] = flag(results["24db"]["fail"])
    # slips are counted after lock only, so a run that compared no bits has none to give
    for case in ("plus_200ppm", "minus_200ppm"):
        found[f"slips_{case}"] = results[case]["slips"] if results[case]["bits"] > 0 else math.nan
    found["cdr_bits"] = min(results[case]["bits"] for case in ("plus_200ppm", "minus_200ppm"))
    for case, result in results.items():
        found |= {f"{name}_{case}": result[name] for name in CODES}
        found |= {f"rp_mv_{case}": result["rp_mv"], f"rp_range_{case}": result["rp_range"],
                  f"errors_{case}": result["errors"], f"bits_{case}": result["bits"],
                  f"locked_{case}": result["locked"], f"status_{case}": result["status"]}
    return found


def run(bench, bits=BITS, seed=SEED, binary=modelrun.BINARY):
    params = bench.folder / "params.txt"
    summary = characterise.characterise(bench, params, f"the model bench at {bench.corner}")
    results = {}
    for case, values in CASES.items():
        with stage(f"{case}, {bits} bits"):
            results[case] = modelrun.run(bench.folder / "model", case,
                                         {"params": params, **values, "bits": bits, "seed": seed}, binary)
    found = {"short_h1_h0": summary["short_h1_h0"], **figures(results)}
    found |= {f"cpu_seconds_model_{case}": result["cpu_seconds"] for case, result in results.items()}
    found |= {f"cpu_seconds_{name.replace(' ', '_')}": value for name, value in summary["cpu"].items()}
    found["cpu_seconds_characterisation"] = summary["cpu_seconds"]
    found["cpu_seconds"] = summary["cpu_seconds"] + sum(result["cpu_seconds"] for result in results.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laokeen.modelbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--model", type=Path, default=modelrun.BINARY, help="model binary")
    args = parser.parse_args(argv)
    header, netlist, folder, corner, vdd = corners.bench_setup(args.corner, args.folder, "model_bench", characterise.LEAVES)
    found = run(characterise.Bench(header, netlist, Path(folder), corner, vdd), args.bits, binary=args.model)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
