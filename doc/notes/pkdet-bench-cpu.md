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

## Newton search and operating-point starts

One seed at tt was profiled run by run on the bench as it stood before these changes (seed 1 alone after the two pulses, schematic, `seed_job` driven from a script that timed each ngspice run).

| Part | Runs | CPU (s) |
|---|---|---|
| Two pulse runs through the whole `rx_afe` at 2 ps | 2 | 178 |
| Chain gain and operating point | 1 | 10 |
| Idle baseline, its gate run included | 9 | 134 |
| Comparator ramp | 1 | 33 |
| Long pilot | 5 | 106 |
| Short pilot | 3 | 58 |
| References at 17.5 and 21.9 mV | 3 and 3 | 83 |
| Seed 1 in all | 24 | 425 |

A run of an idle or pilot deck costs 14 to 21 CPU s, so the cost of a seed is set by its number of runs. Most runs went into brackets that closed slowly from above the hold, where the drift levels off at the bleed's rate and says little about the distance to zero drift.

The bench now solves each hold by its own search, in place of pklaw's. It takes Newton steps from the sample nearest zero drift at the slope that the die's (or the first seed's) last solve of that kind measured near zero drift, and aims a margin past the zero, so that the next run closes a bracket within the settle width. Each run's start is corrected by the shift between the start and the hold where the drift is sampled (about −0.3 mV near zero drift). Every solve still ends within 2 mV of zero drift or under 0.1 mV of drift per period. Each die starts from the chain run's follower gate and holdn, which saves the first solve its gate run and starts every solve from the die's own holdn (within 0.05 mV of the gate run's at tt). A hold that the die has not yet read in its range starts 15% of the expected reading below it, a range not yet read is expected at range 0's gain times 0.5 (range 1) or 0.2 (range 2), and a baseline that no seed has read starts 20 mV under the lowest known. A comparator offset just outside the first ramp is found on the ramp of the same width next to it. The front-end pulses run at 4 ps, which moved them by at most 0.6% of their peak from 2 ps at tt and ss with their peaks within 0.1%, and the short trace's run stops at 2.4 ns, at least 1.7 ns after its peak. Seed 1 at tt then took 18 runs and 306 CPU s, and the pulses 87 s.

The table gives the quick runs (`python -m laokeen.pkbench --corner C --quick --parallel 2`, schematic, two ngspice at once). The ss run was made before the reference decks went back to 5 ps (see the note on wider time steps), and both tt runs are listed.

| Corner | Bench state | Worst error (%) | Shape spread (% of peak) | Failed seeds | CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|
| tt | first Newton search, references at 10 ps | 6.53 | 5.31 | 2 and 5 (baseline at code 0) | 1741 | 18.3 |
| ss | references at 10 ps | 10.09 | 14.18 | 2 and 5 (baseline at code 0) | 1724 | 17.4 |
| ff | final | 8.69 | 8.57 | 2 and 5 (baseline at code 0) | 1558 | 16.4 |
| tt | final | 6.53 | 5.31 | 2 and 5 (baseline at code 0) | 1342 | 14.9 |

A corner now costs about 22 to 29 CPU minutes, under half of the hour that it took, and still about twice the 12 minutes planned. At ff the pilot runs took 35% of it (26 runs at about 21 s), the idle baselines 24% (25 runs), the comparator ramps 18% (9 ramps at about 32 s), the references 17% (19 runs) and the pulses 4%. Seeds 2 and 5 fail at every corner because their baselines lie below the reading string (see the note on the baseline spread), and each still costs 210 to 345 CPU s before it fails.

The two tt runs gave the same worst error and spread but not the same seeds' errors. Seed 3's baseline settled 0.19 mV lower in the second run and moved from code 8 to code 7, and seed 4's reference at 130.4 mV read one reading step higher (87.53 against 83.92 mV), which moved seed 4's error from −1.22% to −4.53%. A solve that ends anywhere within its 2 mV bracket can therefore move a decoded reading by one reading step (about 4%) where a hold lies near a decision level.

What was tried and dropped is in the note on wider time steps. Not yet tried: a thinning tolerance of 3e-3 for the shaped pilots (on one pilot P deck at tt it cut the run's CPU time by 22% and moved its drift and mean hold by under 1.5 µV, and it did nothing for one pilot D deck), a shorter pre-roll than 0.4 ns, and a comparator offset search with fewer cycles.
