# Detector baselines below the reading string

The first quick run of the pkdet bench that finished all five seeds at tt (`python -m laokeen.pkbench --corner tt --quick --parallel 2`, schematic) failed seeds 2 and 5, each with a baseline whose four conversions sat at code 0. A baseline at the bottom code fails training, so both dies would fail in the logic too. The bench reports them as failed and leaves them out of the figures, as it should.

The idle hold of each seed was taken from its own zero-drift runs. holdn is the replica hold, which stays at its operating point through every run.

| Seed | Range, polarity | holdp at zero drift (mV) | holdn (mV) | Baseline (mV) | Comparator offset (mV) | Baseline less offset (mV) |
|---|---|---|---|---|---|---|
| 1 | 0, 0 | 137.07 | 118.15 | +18.91 | −4.67 | +23.6 |
| 2 | 0, 1 | 100.43 | 136.74 | −36.31 | not measured | below −36 |
| 3 | 1, 1 | 131.36 | 130.10 | +1.25 | +1.33 | −0.1 |
| 4 | 1, 0 | 112.78 | 107.21 | +5.57 | −2.00 | +7.6 |
| 5 | 1, 0 | 104.69 | 116.33 | −11.63 | +4.67 | −16.3 |

The quick runs at ss and ff (same command with `--corner ss` and `--corner ff`) failed the same two seeds in the same way.

The reading string reaches 16 mV below zero (eight fine steps of 2 mV). Seed 2's baseline lies 20 mV beneath it, and seed 5's lies 0.3 mV beneath it once its comparator offset is added. The baseline spread comes from the detector, not from the bench. The follower gate at the operating point lay between 117.83 and 117.96 mV in all five seeds, while holdn ranged from 107.2 to 136.7 mV, so the replica's own amplifier offset moves holdn by up to 19 mV. holdp's idle level lay 19 mV above the gate in seed 1 (polarity 0) and 17.5 mV below it in seed 2 (polarity 1).

No fix is made in the bench, because it reads each die as the logic would. Either the replica that sets holdn must match the peak-hold's idle level within the fine segment (about ±12 mV with a comparator offset of 4 mV), or the fine segment must reach further below zero. That is a change to the detector or the ladder, and it must be checked with the bench at every corner.
