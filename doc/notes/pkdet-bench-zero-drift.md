# Zero-drift solve on the revised detector

The bench took each settled hold from pklaw's zero-drift solve with 15 periods per settling time, six runs at most, and a stop once two runs 8 mV apart bracketed zero drift, as on the first detector. The revised detector's hold charges fast below its settled level and bleeds slowly above it, so these settings misplaced the hold. In the third quick run at tt (schematic, seed 1, range 0, polarity 0) the idle solve gave:

| Start of run (V) | Drift per period (mV) |
|---|---|
| 0.100 | +21.6 |
| 0.108 | +10.5 |
| 0.280 | −2.74 |
| 0.248 | −2.41 |
| 0.208 | −2.03 |
| 0.171 | −1.67 |
| 0.144 | −1.29 |

The second step overshot by about 150 mV and the runs ran out on a 36 mV bracket, across which a straight line puts zero drift at 0.140 V while the curve crosses near 0.12 V. The baseline of that seed was wrong by several millivolts, and so was every reading decoded against it. A 125 mV pilot D of seed 4 (range 1) behaved the same way between +20.8 mV and −2.3 mV of drift.

The bench now solves with 4 periods per settling time, up to ten runs, and runs that start 3 mV (or 4% of the expected reading) either side of the hold it expects. A solve must end within 2 mV of zero drift or at under 0.1 mV of drift per period, and a seed whose solve does not is reported as failed with its samples. That run was stopped, so none of its figures are recorded.
