# Reading error at ss, recorded attempts

Each figure below is the pilot P reading in range 0 from the law (`make pkdet-law`, schematic, zero-drift solve, no mismatch, no quantisation), decoded with the tt table and the die's reference as the logic would.

| Attempt | Detector | 20 mV at tt, ss, ff (mV above idle) | Reference at tt, ss, ff (mV) | Decoded 20 mV at ss |
|---|---|---|---|---|
| 1 | Tails mirrored from vbn | 51.3, 7.2, not run | 49.7, 1.2, not run | not decoded |
| 2 | Tails from a constant-gm core, lower loads | 44.7, 13.8, 64.7 | 43.7, 2.7, 68.0 | 12.1 mV without the reference, 67.3 mV with it |
| 3, not kept | Four stages with source peaking, faster reference window, 16-fin reference driver (single-point solves, below) | 104.5, 46.3, 124.0 | 112.2, 52.9, 132.7 | 12.5 mV without the reference, 20.04 mV with it |

With attempt 2 the reference correction holds ff within 4.2% from 15 to 311 mV wherever the reading is below the top tap, and tt is exact before quantisation. At ss the reference reads on the foot of the law, where a rescale of the peak axis cannot describe the die, and the gain left at ss (6.2 at DC and 3.6 at 8 GHz, against 9.1 and 5.7 at tt) puts every pilot up to about 25 mV on that foot. The reference also needs to sit nearer the middle of a range at every corner (about 40 mV at the input instead of 20 mV), which is a change of C12 and C13 alone.

pkdet_error is therefore missed at ss by the law alone, before mismatch, and the third attempt would have to raise the chain's gain and bandwidth at ss, for example by a fourth stage or by running the stages at a higher current density.

A further record of attempt 2 is the full pkdet bench at tt (`python -m laokeen.pkbench --corner tt`, five seeds, schematic), which ran for about 45 minutes on two processes. Seed 4 stopped when its zero-drift samples changed sign in the reverse order, so the run printed no figures. The zero-drift solve now accepts a sign change either way, and a failed seed is reported without hiding the others. The files of the run, read again by a scratch script with the bench's own solve and decode, give baselines of 1.0 to 1.6 mV (code 8 in every range and polarity), a pilot P of 20 mV read within 1.2% on seed 1 with positive polarity, pilot D 22% low, and reference readings of 2 to 67 mV across the seeds against 43.7 mV without mismatch. The reference pulse is driven from vref by an 8-fin PMOS with only 0.35 V of gate drive, through four latches and three gates, so mismatch moves its amplitude and width far more than the 2% that the budget allows, and the reference correction then moves every reading by the same factor. The worst error of the run is over 40%.

## Attempt 3

A fourth gain stage was added, and every stage now has 0.6 kohm of degeneration bypassed by 60 fF (a zero near 4.4 GHz) and 3.3 kohm loads. From the detector inputs to the rectifier gate the chain gives 10.2 at 100 MHz and 11.8 at 8 GHz at tt, 6.4 and 6.8 at ss, and 11.5 and 13.6 at ff (ac runs of the schematic). The ratio of ss to tt is still about 0.6, because the tails carry a nearly constant current while gm/I falls at 100 °C, but the response is now flat to 8 GHz.

A transient of the reference path showed why the reference read so little at ss. The pulse gate passes only while the window from the second latch overlaps ck high, and at ss the window opened 16 ps after ck rose, so the pulse was 22.5 ps wide against 47.5 ps at tt. The second latch's input gate, the inverters after it, the window gates and the window buffer were enlarged, and the pulse is now 48.5 ps wide at tt and 47.5 ps at ss. The driver went from 8 to 16 fins (4 to 8 on the n side) with a pulse gate of 8 fins. C12 and C13 stay at 0.31 fF, because at the new gain they put the reference near the middle of range 0 at tt, while 0.62 fF put it on the top of the law (160 mV).

The figures below come from the zero-drift solve of the law script run on single points (schematic, range 0, positive polarity, no mismatch). They are decoded with the decode against a range 0 tt law from the same runs (pilot P at 10 to 50 mV) and a 0.01 mV code step, so without quantisation. The runs took 298, 180 and 196 CPU seconds at tt, ss and ff.

| Point | tt | ss | ff |
|---|---|---|---|
| Pilot P 20 mV, hold above idle | 104.5 mV | 46.3 mV | 124.0 mV |
| Pilot D 20 mV, hold above idle | 114.6 mV | 52.5 mV | 132.7 mV |
| Reference, hold above idle | 112.2 mV | 52.9 mV | 132.7 mV |
| Pilot P 20 mV, decoded | 20.00 mV | 20.04 mV | 20.05 mV |
| Pilot D against pilot P, 20 mV | +9.0% | +6.2% | +6.6% |
| Pilot P 40 mV, decoded | 40.00 mV | 43.52 mV | 44.36 mV |
| Pilot D against pilot P, 40 mV | −7.7% | −0.6% | −14.5% |

At 40 mV the tt and ff holds (166.5 and 173.7 mV) lie above the top of the reading string, so those pilots would be read in range 1, whose law was not run. With the higher gain, range 0 ends near 30 mV at tt. The load on each ctle output is 2.1 fF at 1 GHz (2.2 fF before), the cell draws 432 uA at tt instead of 330 uA, and with en low it draws 41 nA at tt and 0.34 uA at ss.

The change was not kept. It brings the 20 mV readings at tt and ss and pilot D within 10% without mismatch, but it reads worse than attempt 2 under mismatch (below), and the decode table could not be rebuilt for it (`make pkdet-law` takes about 40 minutes on two processes), so the schematic stays at attempt 2 and the pkdet bench was not run on attempt 3.

Under mismatch the attempt does worse than attempt 2. Five tt seeds with the pkdet bench's delvtrand draw on every detector device (no comparator or ladder, same zero-drift solve) read pilot P at 20 mV as 2.0 to 133.6 mV above the idle hold and the reference as 1.8 to 161.1 mV, and pilot P decoded from −26% to +195%. The same check on attempt 2, whose smaller netlist takes the draws in a different order, read 1.7 to 56.2 mV and decoded from −8% to +41%, with pilot D up to 34% low. The reference moves with the readings but not by the same factor, so its correction cannot remove the spread. Operating points and ac runs of the five mismatched netlists at tt show the cause. The offset of the gain stages is amplified at DC, so the idle output of the last stage lies between 0.22 and 0.61 V (0.36 V without mismatch) and the gain to it between 2.1 and 11.3 (11.2), as earlier stages leave their linear range or the last stage loses its rising swing. Attempt 2 shows the same on three of its seeds (0.24 to 0.54 V, gain 2.5 to 12.1), and the fourth stage gives the offset more gain.

A fourth attempt would need a chain with little gain at DC and the same gain at 8 GHz, so that mismatch no longer moves the last stage, and a bias core that mismatch does not move. In ac runs of a netlist copy at tt (not kept), 20 fF coupling capacitors with 2 Mohm to vb ahead of the fourth stage and ahead of the last stage brought the gain to the last stage back to 10.1 to 13.2 on four of the five seeds (12.8 without mismatch). On seed 4 the core's output na sat 31 mV low, so every tail carried about half its current and the gain stayed at 3.9, even with the core's PMOS mirror at 16 fins. The table would then have to be rebuilt and the pkdet bench run at tt with five seeds.
