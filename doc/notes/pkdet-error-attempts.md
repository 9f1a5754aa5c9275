# Reading error at ss, recorded attempts

Each figure below is the pilot P reading in range 0 from the law (`make pkdet-law`, schematic, zero-drift solve, no mismatch, no quantisation), decoded with the tt table and the die's reference as the logic would.

| Attempt | Detector | 20 mV at tt, ss, ff (mV above idle) | Reference at tt, ss, ff (mV) | Decoded 20 mV at ss |
|---|---|---|---|---|
| 1 | Tails mirrored from vbn | 51.3, 7.2, not run | 49.7, 1.2, not run | not decoded |
| 2 | Tails from a constant-gm core, lower loads | 44.7, 13.8, 64.7 | 43.7, 2.7, 68.0 | 12.1 mV without the reference, 67.3 mV with it |

With attempt 2 the reference correction holds ff within 4.2% from 15 to 311 mV wherever the reading is below the top tap, and tt is exact before quantisation. At ss the reference reads on the foot of the law, where a rescale of the peak axis cannot describe the die, and the gain left at ss (6.2 at DC and 3.6 at 8 GHz, against 9.1 and 5.7 at tt) puts every pilot up to about 25 mV on that foot. The reference also needs to sit nearer the middle of a range at every corner (about 40 mV at the input instead of 20 mV), which is a change of C12 and C13 alone.

pkdet_error is therefore missed at ss by the law alone, before mismatch, and the third attempt would have to raise the chain's gain and bandwidth at ss, for example by a fourth stage or by running the stages at a higher current density.

The third record is the pkdet bench itself at tt (`python -m laokeen.pkbench --corner tt`, five seeds, schematic), which ran for about 45 minutes on two processes. Seed 4 stopped when its zero-drift samples changed sign in the reverse order, so the run printed no figures. The zero-drift solve now accepts a sign change either way, and a failed seed is reported without hiding the others. The files of the run, read again by a scratch script with the bench's own solve and decode, give baselines of 1.0 to 1.6 mV (code 8 in every range and polarity), a pilot P of 20 mV read within 1.2% on seed 1 with positive polarity, pilot D 22% low, and reference readings of 2 to 67 mV across the seeds against 43.7 mV without mismatch. The reference pulse is driven from vref by an 8-fin PMOS with only 0.35 V of gate drive, through four latches and three gates, so mismatch moves its amplitude and width far more than the 2% that the budget allows, and the reference correction then moves every reading by the same factor. The worst error of the run is over 40%.
