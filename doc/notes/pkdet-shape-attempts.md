# Shape sensitivity, recorded attempts

The limit is 2% between the long channel's pilot P, the short trace's and the ladder's reference at equal peak, every corner. Each attempt below is a change to the detector and the readings that it gave, all from the schematic without mismatch, range 0 unless stated, polarity 0, each a settled hold above idle by the zero-drift solve with the ladder's reference at code 6 (42.7 mV). The ss and ff figures of attempt 1 come from `python -m laokeen.pkshape --corners CORNER --codes 6`, the figures of attempt 6 from the full record (Detector shape sensitivity, made by `python -m laokeen.pkshape` at each corner), and every other figure from single calls of `pklaw.solve` in a scratch script.

| Attempt | Change | tt: long, short, reference (mV), spread | ss | ff |
|---|---|---|---|---|
| 1 | First revised cell: four stages, plain amplifier and follower with a 3 fF feedforward from the chain's output, plain slow follower, decay from three stacked core devices | 45.18, 45.96, 45.33, 1.7% | 15.52, 14.56, 21.01, 37.9% | 47.72, 50.43, 51.40, 7.4% |
| 2 | Feedforward from a pair of its own, decay 0.4 uA from a core mirror, 10 fF auto-zero capacitor, 16-fin amplifier load | 44.64, 43.78, 43.77, 2.0% | not run | not run |
| 3 | Decay current cut to a third | 56.13, 55.15, 55.03, 2.0% | not run | not run |
| 4 | Decay cut to a quarter, peak-hold common mode 0.03 V, 8-fin pmos in the select switches, 2.3 fF series arm | 54.60, 53.63, 52.48, 4.0% | 18.59, 16.15, 12.99, 36% | not run |
| 5 | 16-fin follower, decay back to 0.4 uA, common mode 0.05 V | 43.63, 43.37, 42.09, 3.6% | 15.47, 14.34, reference not finished | not run |
| 6, recorded | Slow rectifier and replica each driven by an amplifier (12-fin tail), hold bias 0.12 V, select switches 8 and 8 fins, 2.0 fF arm, reference edge 0.75 kohm and 2.5 fF | 74.12, 71.04, 75.27, 5.8% (worst of seven points 9.6%) | 28.61, 25.49, 25.95, 11.7% (worst 33.1%) | 82.06, 83.15, 85.56, 4.2% (worst 10.5%) |
| 7, not kept | Feedforward through a source follower whose 1-fin core sink lets it fall at about 1 mV/ps only | 34.2 mV: 64.14, 62.85, reference not finished, 2.0% between the pilots | not run | not run |

Before the slow amplifier of attempt 6, a first version with a 4-fin tail read the long pilot at 33.64 mV and the short one at 30.62 mV at ss (9.4% apart), and its reference solve did not settle in nine runs.

Attempts 1 to 5 kept the plain slow follower, whose penalty (about nVt·ln(T/t), with t the time that the stretched peak spends within nVt of its top) takes about 100 mV of a 140 to 160 mV peak-hold swing at tt and more at ss. What remains of a reading is then a small difference of large terms, so a few mV of difference in the peak-hold's top between shapes reads as several percent, and at ss the readings of 13 to 21 mV for a 42.7 mV peak spread by more than 30%. The slow amplifier of attempt 6 raised the readings to 74 mV at tt, but the short trace then reads about 3 mV lower than the long channel at every point of tt (2.8 to 3.1 mV from 21.9 to 130.4 mV), which is 10% of the smallest reading of a range and 4% of the largest. The difference is a nearly constant offset in the hold and not a gain, which points at the peak node's drop through the follower's gate capacitance as the gate falls after the peak. The short trace's pulse is followed by an undershoot (its first post-cursor is −0.18 of the main cursor at tt), so its gate falls further and its peak node drops a few mV more. At ff the reference reads 1.2 to 3.5 mV above the long channel instead. At ss every reading is small (4 to 29 mV), the long channel reads 1.2 to 3.4 mV above the other two, and the chain's gain falls 12.7% below its mean at 12 GHz, against 10% allowed, while tt and ff stay within 4.1%.

Attempt 7 was aimed at that drop. It kept the short and long pilots within 2% at tt at 34.2 mV against 5.3% in attempt 6, but its solves ended with 1.9 mV of drift per period, its reference solve was stopped to give the recorded run of attempt 6 the cores, and it was not run at ss or ff, so it is not kept.

The limit is therefore not met. The amplifier of the fast peak-hold stays under the gain of 10 that the plan asks for (Peak-hold amplifier gain at the low common mode), and the readings at ss are small against the hold's own penalties. A next attempt would keep attempt 7's buffered feedforward, move the hold's common mode so that the fast amplifier reaches a gain of 10 at ss, and run `make pkdet-shape` again.
