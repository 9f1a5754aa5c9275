# Small pilots read on the reading string's fine steps

The decode's error budget allows 3% for the quantisation of a reading and of its table points together, which needs the readings above the reading string's fine segment, where the steps are at most 4% of their tap. The fine segment's steps are 2 mV up to 24 mV above zero, and the comparator is noiseless in ngspice, so the four conversions of a settled hold give one code four times and average nothing away.

In the second quick run at tt (`python -m laokeen.pkbench --quick --corner tt`, schematic, the detector of its first milestone) the hold rose only about 0.7 mV per mV of pilot peak in range 0, so the 20 mV pilots read within the fine segment.

| Seed | Pilot | Reading, long / short (mV of tap) | Reference readings around it (mV) | Error, long / short (%) |
|---|---|---|---|---|
| 1 | P, polarity 0 | 13.80 / 13.80 | 9.86 at 17.5 mV, 15.77 at 21.9 mV | +2.1 / +2.1 |
| 2 | D, polarity 1 | 7.70 / 5.66 | 4.13 at 17.5 mV, 8.79 at 21.9 mV | +4.3 / −5.3 |

One code is 13 to 35% of these readings. Seed 1 read both shapes on the same code, so its spread of 0% says nothing, and seed 2's two shapes lay one code apart, which made the run's worst shape spread 9.6%. A pilot of 20 mV needs a hold gain of at least about 1.5 in range 0 to read above the fine segment. The bench prints each reading in mV of tap with its error, so a reading on the fine segment can be told from a shape error.
