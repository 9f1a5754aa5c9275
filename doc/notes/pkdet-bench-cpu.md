# pkdet bench CPU time

The bench is given about 12 CPU minutes a corner for its five seeds. On the revised detector it takes about three times that.

The second quick run at tt (`python -m laokeen.pkbench --quick --corner tt`, schematic, the detector of its first milestone, five seeds on three processes) took 2369 CPU seconds and 21.4 minutes of wall time, with every seed finished.

| Part | CPU (s) |
|---|---|
| Two pulse runs through the whole `rx_afe` (long channel, short trace) | about 190 |
| Seed 1 (20 mV, pilot P, polarity 0) | 278 |
| Seed 2 (20 mV, pilot D, polarity 1) | 323 |
| Seed 3 (125 mV, pilot P, polarity 1, read again in range 1) | 575 |
| Seed 4 (125 mV, pilot D, polarity 0, read again in range 1) | 747 |
| Seed 5 (50 mV, pilot P, polarity 0) | 267 |

One run of a settled hold is 2.46 ns of transient. Timed by hand on one idle deck at tt, it took 20 CPU seconds with the four clocked slicers, the ladder's reference part and the comparator, 13 s without the ladder part, 11 s without the slicers and 6.7 s with neither. The comparator's offset ramp took 270 CPU seconds with the whole ladder and 23 s with the reading part alone, and a reference run with the whole ladder costs about three times one with the reference part, so each deck carries only the part of the ladder that it reads. The reference runs leave the slicers out, because the input select isolates their node while the reference is read.

A seed needs a baseline, two pilots (both shapes) and two reference amplitudes around them, each a zero-drift solve of two to ten runs, and a reading that moves to the next range repeats all of them. Seeds 3 and 4 first read their 125 mV pilots in range 0, whose hold saturates (see the note on the hold's saturation), so the bench now starts a reading in the lowest range whose guessed reading stays under 60 mV. A solve now needs up to ten runs, because it must end within 2 mV of zero drift (see the note on the zero-drift solve), which makes a seed cost more, not less.

What is left that costs most is the slicers (about 40% of a pilot or baseline run) and the pulses through the whole front end. Neither was cut, because the slicers' kickback and the front end's own pulse shapes are what the bench must include.

## With converging solves

The runs after that change were timed by the clock, each on one process while other simulations kept the machine busy, so CPU time is close to the wall time below. None of them finished its five seeds.

| Run | Pulses (min) | Seed 1 (min, runs) | Seed 2 (min, runs) |
|---|---|---|---|
| `signoff sim signoff/rx.toml pkdet --corner tt` (tt) | 3 | 10, 26 | 14, 23, unfinished |
| the same, tt with doubled wire load | 3 | about 10, 24 | about 14, 22, unfinished |
| `python -m laokeen.pkbench --quick --corner ss` | 2 | 9, 25 | 10, 18, unfinished |
| `python -m laokeen.pkbench --quick --corner ff` | 3 | 10, 26 | unfinished |

signoff stopped both of its runs at the bench's 30-minute limit and gave `pkdet_error` no value. A quick run at one corner therefore takes about an hour on the revised detector, five times the 12 minutes planned.
