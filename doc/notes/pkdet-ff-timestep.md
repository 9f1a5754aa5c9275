# Detector decks stall at ff

In the CI run of the pkdet bench at ff, every seed stopped in its first idle solve with "Timestep too small", and ngspice named the bias cell's enable inverter output (`xbias.enb`) as the trouble node. A rerun with gear integration stalled later in the same solves, so the bench gave no figure at ff.

## Cause

The four slicers on the detector's input are the cause, and `xbias.enb` is only where ngspice gives up. The slicers had no mismatch and sat on the idle line with `thp = thn` at the input's common mode, so every StrongARM regenerated from an exactly balanced state on each clock edge. At ff and 0 °C, where the latch gain is highest, the Newton iteration at that balanced point did not converge and the time step collapsed to 6.25e-24 s. The stalls fall 87 ps into the 125 ps clock period (0.212, 0.837 and 1.087 ns), which is 12.5 ps after `ckb` has risen and two of the slicers regenerate, while `xbias.enb` itself sat at 0.25 µV with nanovolt wander.

The runs below were made on the cells of the release (schematic, ff, seed 1 with mismatch on the detector and comparator). The deck is the third zero-drift run of the first idle solve, from `python -m laokeen.pkbench --quick --corner ff --seeds 1`, started from the hold values given and run by hand with `ngspice -b`.

| Deck change | Starts that stalled | CPU per run (s) |
|---|---|---|
| none | 1 of 5 | 6.8 to 10.3 |
| `gmin=1e-15`, `reltol=1e-4` or gear with `gmin=1e-15` | 2, 3 and 5 of 5 | 3 to 11 |
| `itl4=100`, `xmu=0.4`, `chgtol` of 1e-13 or 1e-12, or `abstol=1e-10`, each on three or four starts that had stalled | all but one (`abstol` once) | 3 to 10 |
| `trtol=1` (on three failing starts) | 0 of 3 | 10.4 to 11.1 |
| the four slicers removed | 0 of 4 | 2.4 to 3.3 |
| each slicer with its own mismatch draw | 0 of 6 | 7.1 to 7.7 |

No simulator option removed the stall without a large cost in CPU time, and `trtol=1` was not tried widely enough to trust.

## Fix

The bench gives each of the four slicers its own copy of the cell (`slicer1` to `slicer4`) with its own `delvtrand` draw, with the same sigma rule as the detector. A real slicer has an offset of a few millivolts, so it never regenerates from an exactly balanced state on the idle line. The slicers stay on the detector's input and stay clocked at 8 GHz, because their kickback is one of the effects that the bench must include.

## On the revised detector

A standalone quick run at ff on the revised detector (`python -m laokeen.pkbench --quick --corner ff`, schematic, one process) finished its first seed in 26 runs with the four slicers clocked and each carrying its own offset, and no run stopped on the time step. The run was stopped during its second seed to report, so the fix is shown on one seed of the five and not yet on a whole run at ff.
