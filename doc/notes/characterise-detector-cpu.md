# Detector stage of the characterisation took 300 to 540 CPU s a corner

The detector stage of the characterisation settles seven holds at each corner (idle, pilot P at 15, 30 and 50 mV, pilot D at 20 and 40 mV, the reference), each by a zero-drift solve of up to eight runs of one pilot period. After the shaped pilots were thinned it still took 506 CPU s at tt, 541 s at ff and 315 s at ss, against a target of about 150 s. The reference solve alone took 290 to 300 s at tt and ff, because its runs keep the clocks running at 5 ps steps and cost about 36 CPU s each.

## Cause

Each solve started far from its settled hold (pilot P 5 mV under the idle hold, the reference at half the tt table's reading) and stepped by four times the drift with a floor of 2 mV. Above the settled hold the drift flattens at 1.5 to 4 mV a period, while under it the drift grows steeply, so the second run landed 40 to 100 mV too high and the search came back down in steps of a few mV. All but one solve at tt and ff took six to eight runs, and several of them stopped at eight still outside the 0.1 mV tolerance (ff pilot P at 30 mV at −0.81 mV a period, the tt reference at −0.33 mV). The period mean moves by about 0.9 of the last run's drift, so such a point reads up to 0.7 mV off.

A second cause showed up once the steps were small. The hold sampled at the measured phase lies 0.3 to 0.5 mV under the hold that the run starts from, and the gap changes with the hold. The search stepped the sampled hold, so a step up of 0.25 mV often started the next run lower than the last one.

## Fix

- Every solve after the idle one starts 1 mV above the reading that the points found before it predict. The first pilot P starts from this corner's earlier reading (`PRIORS`, with the tt table for any other corner), the next pilot P from the law fitted to the points so far, pilot D from this corner's pilot P law at 0.75 (20 mV) and 0.82 (40 mV) of its peak, and the reference from that law at the peak that it read as before (44 mV at tt and ff, 40.2 mV at ss). Above the settled hold the drift changes gently, so a step by the drift slope lands close.
- Each step is the drift times 1.4 over the drift slope of the solve before it, so that it crosses the settled hold, with a floor of 0.3 mV.
- `pklaw.solve` takes `initial=True`, with which the search steps the starting hold and not the sampled one. It also takes `step` and `tolerance`, passed on to the search. The defaults keep the old behaviour for the other benches.
- The reference solve stops at 0.3 mV of drift a period, which puts its reading within about 0.3 mV (0.4% at tt). The pilots keep 0.1 mV.

The points stay as they were. Pilot P at two peaks (15 and 30 mV, the law's shape fitted to both) read the simulated 50 mV point 2.8% low at tt and 3.1% low at ff, and at 15 and 50 mV it read 30 mV 2.1% and 3.2% high. Pilot D at one peak with a peak-axis scale read the other peak 8% to 17% off, because pilot D reads as pilot P at 0.75 of its peak at 20 mV and 0.83 at 40 mV. Both would have weakened the laws that the model decodes with, so all five pilot points are kept. The shape fit now keeps the lowest of exactly two points on or above the law's first point, because two points otherwise also meet both scales on the law's straight foot (at tt 15 and 50 mV gave b = 0.29 and a 30 mV reading of 30.6 mV against 49.4 mV).

## Figures

CPU seconds and runs of the detector stage, schematic. "Before" is the stage alone on ccec228 (`characterise.detector` with the long channel's pulse from `characterise.pulse`, in a standalone corner setup, from a scratch script), "after" is `python -m laokeen.modelbench --corner C` on this branch.

| Corner | Before (CPU s, runs) | After (CPU s, runs) | Reference before | Reference after |
|---|---|---|---|---|
| tt | 506, 48 | 142, 21 | 292 s, 8 runs | 2 runs |
| ss | 315, 32 | 148, 22 | 203 s, 6 runs | 2 runs |
| ff | 541, 53 | 144, 20 | 301 s, 8 runs | 2 runs |

Readings above the idle hold (mV), the same runs.

| Corner | Pilot P 15, 30, 50 before | after | Pilot D 20, 40 before | after | Reference before | after |
|---|---|---|---|---|---|---|
| tt | 16.31, 49.36, 86.47 | 16.30, 49.39, 86.54 | 16.27, 55.09 | 16.29, 55.01 | 75.51 | 75.74 |
| ss | 1.95, 13.75, 38.42 | 2.13, 13.90, 38.55 | 1.67, 15.59 | 1.91, 15.78 | 26.39 | 26.52 |
| ff | 22.01, 57.09, 95.37 | 22.04, 57.48, 95.42 | 22.57, 62.58 | 22.55, 62.31 | 85.73 | 85.85 |

The laws written to the params file (range 0 and 2, pilot P and D) moved by at most 0.2% at tt and 1.4% at ff between 0.2 and 1.6 times their last peak. At ff most of that is the 30 mV pilot P point, which the old solve left at −0.81 mV of drift.

At ss the readings at 15 and 20 mV are about 2 mV, where the solves' tolerance of 0.1 mV a period is 5% of the reading, and the idle hold itself moved by 0.11 mV between the two runs. The readings there moved by 0.2 mV, within what the tolerance allows.

settle_up_ns is the slope between the nearest samples either side of the settled hold. The old samples lay up to 10 mV apart and took in the steep charging side, while the new ones lie within about 2 mV, so the figure is now the small-signal settling time. It went from 5.50 to 5.89 ns at tt, 8.85 to 11.65 ns at ss and 2.51 to 3.20 ns at ff.

The model still trains and locks at every corner (`python -m laokeen.modelbench --corner C`, model with this branch's params).

| Figure | tt | ss | ff |
|---|---|---|---|
| trained_short, trained_long | 1, 1 | 1, 1 | 1, 1 |
| fail_24db | 1 | 1 | 1 |
| lock_time_short_us | 12.35 | 11.20 | 12.39 |
| lock_time_long_us | 11.58 | 10.54 | 11.68 |
| slips at +200 and −200 ppm | 0, 0 | 0, 0 | 0, 0 |
| taps, long channel (pre, post) | −4, −6 | −4, −4 | −4, −5 |
| taps, short channel (pre, post) | −4, −2 | −3, 5 | −4, 3 |
| detector stage (CPU s) | 142 | 148 | 144 |
| characterisation (CPU s) | 484 | 421 | 457 |
| whole bench (CPU s) | 517 | 451 | 490 |

With the CTLE load fault (`tests/faults/ctle_load_resistor.patch` applied to a copy of the branch, `make netlists`, then the same command at tt) the bench gave trained_long 0, trained_short 0 and fail_24db 1, with the detector stage at 113 CPU s.
