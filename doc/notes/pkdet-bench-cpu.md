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

## Operating-point baselines and shared gains

One seed at tt was profiled on the bench as it stood after the Newton search (`build/venv/bin/python -m laokeen.pkbench --corner tt --quick --parallel 2`, schematic, every ngspice run timed by a wrapper around the project's run step). The machine was shared with other simulations at a load of 3 to 10 on 8 cores, so CPU times lie between the idle and the CI figures.

| Part of seed 1 | Runs | CPU (s) |
|---|---|---|
| Front-end operating point and the two pulse runs at 4 ps (shared by the seeds) | 3 | 56 |
| Chain gain and operating point | 1 | 8 |
| Idle baseline | 4 | 47 |
| Comparator ramp | 1 | 27 |
| Long pilot | 3 | 45 |
| Short pilot | 2 | 38 |
| References at 17.5 and 21.9 mV | 2 and 3 | 61 |
| Seed 1 in all | 16 | 226 |

An idle or reference run has 746 time points and about 2900 Newton iterations, of which 190 go to its operating point, and 133 of its points (18%) fall in the 0.4 ns pre-roll. Timed by hand with `rusage all`, 11.4 s of an idle run's 12.7 s went to loading the device models. A pilot run has 1219 to 1266 time points, because every point of the shaped pilot is a breakpoint, and a comparator ramp has 3490. Over the five seeds the pilot runs took 39% of the CPU time, the baselines 25%, the comparator ramps 15%, the references 15% and the pulses 5%.

The bench now saves runs in these ways. No row, corner, seed or scope changed, and every solve keeps its convergence rule or ends by the one-run rule below.

- A baseline's solve starts at holdp of the idle deck's operating point with the auto-zero node held at the follower's gate (about 1 CPU s). At tt this lay within 0.15 mV of the settled idle hold of each of the five seeds, and the first run drifted by under 3 µV at every corner, so a baseline costs one run.
- A run whose drift per period is under 0.15 mV times the solve's slope ends its solve, and its hold is moved to zero drift at that slope. In the solves of the clean-clone CI runs at tt, ss, ff and ss with doubled wire load, runs met this limit 47 times with the slope taken at 0.6 or 1.6 times the solve's measured one, and every one gave a hold within 0.09 mV of its solve's bracketed hold. Every other solve still ends within 2 mV of zero drift, or under 0.1 mV of drift with zero bracketed.
- A seed whose baseline conversions reach the bottom or top code fails at once, as training does, instead of after its pilots (6 to 9 runs for each of seeds 2 and 5).
- The short shape is read only after the long shape has been decoded in its range, so a range that the long shape leaves costs no short pilot.
- Seeds 2 and 3 run after seed 1, and seeds 4 and 5 after them. The last wave also starts from the gains that seeds 2 and 3 read. start_range does not use those gains, so every seed starts in the range that it did before, and the waves are fixed, so the figures do not depend on `--parallel`.
- A reference or pilot is expected on the line through the die's two own readings of its range, polarity and pattern nearest in amplitude. The first solve of range 0 expects 0.25 mV per mV of peak, under every corner's gain, because a solve that starts above its hold walks down at the bleed's rate (at ss the first pilot took five runs from above).
- The search leaves out the start shift of a run that starts far below the hold, takes a secant only between runs that drift under 2 mV, halves Newton steps past 3 mV inside a bracket as well, and halves a bracket rather than step next to an upper end that drifts at the bleed's rate.

The quick runs before and after are given below (`build/venv/bin/python -m laokeen.pkbench --corner C --quick --parallel 2` through the same wrapper, schematic, one corner at a time, on the shared machine at a load of 5 to 10). The CI rows are the clean-clone CI run with eight benches at once, whose wall times are taken from its files.

| Corner | Run | Worst error (%) | Shape spread (% of peak) | Worst error, seeds 1, 3 and 4 (%) | Failed seeds | CPU (s) | Wall (min) | ngspice runs |
|---|---|---|---|---|---|---|---|---|
| tt | CI, before | 8.69 | 5.31 | 4.26, 6.53, 8.69 | 2 and 5 | 1231 | 18.6 | 77 |
| tt | shared machine, before | 8.69 | 5.31 | 4.26, 6.53, 8.69 | 2 and 5 | 1144 | 12.6 | 77 |
| tt | shared machine, after | 6.53 | 5.31 | 4.26, 6.53, 6.53 | 2 and 5 | 752 | 10.8 | 55 |
| ss | CI, before | 10.09 | 14.18 | 9.38, 9.87, 10.09 | 2 and 5 | 1986 | 26.3 | 129 |
| ss | shared machine, after | 10.09 | 14.18 | 9.38, 9.87, 10.09 | 2 and 5 | 1136 | 16.2 | 76 |
| ff | CI, before | 8.69 | 8.57 | 8.46, 8.69, 6.53 | 2 and 5 | 1458 | 20.2 | 87 |
| ff | shared machine, after | 8.69 | 4.20 | 8.46, 8.69, 6.53 | 2 and 5 | 949 | 12.7 | 62 |

Seeds 2 and 5 fail on their baselines at every corner, as before. At ss every reading and error is the CI run's. At tt all readings match except seed 4's reference at 130.4 mV, which read one step lower (83.92 against 87.53 mV) and moved seed 4's worst error from 8.69% to 6.53%, the same two outcomes that the two final tt runs above gave. At ff seed 1's long pilot read one step lower (33.28 against 35.54 mV), which moved its error from +0.11% to −4.26% and the shape spread from 8.57% to 4.20%. The one-run baselines lay within 0.065 mV of the bracketed ones at tt and ss, and within 0.19 mV at ff. The holds of solves that bracket their zero in both runs differed by up to 0.26 mV at tt, 0.19 mV at ss and 0.33 mV at ff, as holds that end at different points of a 2 mV bracket do. Part of it is the period mean of the last run, which carries about half of that run's drift: the CI run's last baseline run of seed 1 at ff drifted by −0.386 mV, and its baseline lay 0.19 mV under the one-run baseline, which drifted by under 1 µV.

Measured on the shared machine, a corner now costs 12.5 (tt), 18.9 (ss) and 15.8 (ff) CPU minutes, 35 to 43% less than in the CI run and 34% less than the same machine's tt run before. The tt run before took 7% less CPU here than in CI, so under CI's load a corner will still exceed the 12 minutes planned, slightly at tt and by about half at ss. At ss seed 4 costs 419 CPU s of the 1136, because its 125 mV pilot D is read and calibrated in range 0 (15 runs) before the decode moves it to range 1, where its first references start above their holds (20 reference runs in all). The comparator ramps take 16 to 25% of a corner, and seeds 2 and 5 each need two to four ramps although their baselines fail.

These were tried on decks of the runs above and dropped, each measured against the bench's own deck with only the one change. A hold's shift is that of its zero-drift point, taken from the shifts of the sampled hold, of its drift over a slope of 0.2 to 0.3 and of the period mean.

| Change | Time points or CPU | Holds | Kept |
|---|---|---|---|
| Pre-roll of 0.2 ns in place of 0.4 ns (tt, seeds 1 and 4) | 4 to 8% fewer points | idle, reference and short pilot D within 0.05 mV, long pilot P moved by 0.21 mV | no |
| Largest step of 10 ps on the reference decks (CI decks at tt, ss and ff) | 30% fewer points | moved by 0.003 to 2.55 mV (+0.22 mV at ss, −0.83 mV at tt, +2.55 mV at ff), and one ff deck stopped on its time step | no |
| Thinning tolerance of 3e-3 for the shaped pilots (tt, three decks) | 3 to 11% fewer points | within 0.04 mV | no, too little gained |
| Thinning tolerance of 6e-3 | 8 to 21% fewer points | short pilot D moved by 0.11 mV | no |
| Shaped pilots as a behavioural source without breakpoints (tt) | 41% fewer points | long pilot P within 3 µV, short pilot D moved by 0.41 mV, also with breakpoints kept at the wave's turning points | no |
| Front-end pulses at 8 ps in place of 4 ps (tt) | 51 against 56 CPU s | pulses moved by up to 2.2% of their peak | no |
| `reltol=2e-3` on an idle deck (tt) | 4% fewer iterations, no less CPU | | no |

## Short comparator ramps, source stepping and the search's two laws

The comparator's offset is now found on two short staircases instead of one of 16 levels. A coarse staircase of 4 mV steps from −13 to +15 mV finds the two levels around the offset, and a fine one of 2/3 mV steps between them resolves it. Every fine level lies on the grid of the old ±5 mV ramp and of the ramp next to it, so the offset is the one that those ramps gave. Each staircase run stops at its first high decision through ngspice's `stop when` on a probe of q, which ignores q until the first decision because the latch's operating point can leave q high or midway. A run whose q rises only after its cycle's sample is run again whole. An offset under −13 mV goes to the old ramp from −15 to −5 mV, and one outside both to the old ±40 mV and centred ramps.

Every deck starts its operating point with source stepping (`.option noopiter`), because plain Newton failed on every kind of deck (chain, idle, pilot, reference and ramp) before source stepping found the point.

The zero-drift search takes two laws of the drift into its steps, and every solve keeps its convergence rule. Far below the hold the drift grows as slope · x · (1 + 55/V · x) with the distance x, so a step up is no longer than the distance at which that law gives the run's drift. First pilots that started 83 mV (ss), 32 mV (tt) and 22 mV (ff) below their holds fit 30, 50 and 54 per volt, and the largest was taken, because a run that lands above the hold walks down at the bleed's rate. Above the hold the drift levels off as −1.5 mV · (1 − exp(−slope · x / 1.5 mV)). A lone run that its drift over the slope puts more than 3 mV (FAR) above the hold steps down by the distance of that law less the 0.3 mV margin, so that the next run lies just above the hold and the one after it closes a narrow bracket. On the nine solves of the ss profile below that started 1 to 9 mV above their holds, this law at slope 0.2 put the first step within 2.3 mV of the hold, where the drift over the slope fell up to 4.3 mV short.

### Profile at ss before

The quick run at ss was profiled on the bench as it stood (commit 0f6fd47, `build/venv/bin/python -m laokeen.pkbench --corner ss --quick --parallel 2` through a wrapper that logged the CPU time and time points of every ngspice run), schematic, on the shared machine at a load of 5 to 7 on eight cores. It took 1326 CPU s and 16.1 minutes and gave the CI run's figures (worst error 11.35%, shape spread 14.18%, seed 2 failed on its table).

| Part | Runs | CPU (s) | Time points |
|---|---|---|---|
| Front-end operating point and the two pulses | 3 | 50 | 1489 |
| Chain runs and idle operating points | 11 | 18 | |
| Idle baselines | 6 | 66 | 4476 |
| Comparator ramps | 7 | 216 | 24430 |
| Pilots | 28 | 485 | 34709 |
| References | 46 | 422 | 34316 |
| Python of the five seeds | | 69 | |
| In all | 101 | 1326 | |

| Seed | CPU (s) | Ramps | Runs of the pilot solves | Runs of the reference solves |
|---|---|---|---|---|
| 1 | 168 | 1 | 2, 2 | 2, 2 |
| 2 | 159 | 2 | 2 | 2, 2, then the table fails |
| 3 | 279 | 1 | 5, 3 | 4, 2 |
| 4 | 383 | 1 | 2 in range 0, then 3, 3 | 3, 3, 4 in range 0, then 4, 4, 3 |
| 5 | 286 | 2 | 3, 3 | 4, 4, 3 |

Every baseline took one run. A ramp ran 16 comparator cycles (3490 time points, about 31 CPU s), and seeds 2 and 5 (offsets +10.7 and +6.7 mV) also ran the ramp next to it, so the ramps took 16% of the corner. Seed 3's first pilot started 83 mV under its hold, because no seed had read a large pilot in range 0 before it, and its second run was aimed 63 mV above the hold. Nine of the 17 reference and short-pilot solves of seeds 3 to 5 started 1 to 16 mV above their holds and took three or four runs, because a step at the slope falls short above the hold. At ss a pilot reads like a reference about 7% larger and the law bends upwards, so a reference expected from the pilot's gain lands above its hold. Seed 4 reads its 125 mV pilot D and three references in range 0 before the decode moves it to range 1 (11 runs, about 125 CPU s), as the logic does, and that was kept.

### Figures before and after

The runs below used `build/venv/bin/python -m laokeen.pkbench --corner C --quick --parallel 2` through the same wrapper (schematic, one corner at a time, on the shared machine). The ss run with every wire load doubled gave the bench signoff's header for that row (the standalone ss header with `.param cwire=3e-16`, passed through `SIGNOFF_HEADER` and the other variables that signoff sets). The CI figures are those of the clean-clone CI run at ca9683d. The middle rows are the bench with the ramps and source stepping, and with the far-below law at 35/V and no law above the hold.

| Corner | Run | Worst error (%) | Shape spread (% of peak) | Worst error of seeds 1 to 5 (%) | Failed seeds | CPU (s) | Wall (min) | ngspice runs |
|---|---|---|---|---|---|---|---|---|
| ss | CI, before | 11.35 | | | 2 | 1446 | | |
| ss | before, load 5 to 7 | 11.35 | 14.18 | 9.38, failed, 9.87, 11.05, 11.35 | 2 | 1326 | 16.1 | 101 |
| ss | ramps and source stepping, load 4 to 5 | 11.35 | 14.18 | 9.38, failed, 9.87, 11.05, 11.35 | 2 | 979 | 11.8 | 104 |
| ss | with the far-below law at 35/V, load 7 to 8 | 11.35 | 14.18 | 9.38, failed, 9.87, 11.05, 11.35 | 2 | 1113 | 13.1 | 103 |
| ss | after, load 5 to 7 | 11.05 | 14.18 | 9.38, failed, 9.87, 11.05, 6.81 | 2 | 828 | 10.2 | 92 |
| ff | CI, before | 11.64 | | | | 1358 | | |
| ff | with the far-below law at 35/V, load 7 to 8 | 11.64 | 5.11 | 8.46, 8.13, 6.53, 11.64, 4.04 | none | 849 | 9.2 | 84 |
| ff | after, load 6 to 8 with the unit tests beside it | 12.50 | 8.24 | 12.50, 8.13, 6.53, 11.64, 7.31 | none | 1071 | 12.9 | 84 |
| tt | CI, before | 6.53 | | | | 1074 | | |
| tt | with the far-below law at 35/V, load 6 to 7 | 6.53 | 10.84 | 5.77, 1.56, 6.53, 6.53, 6.35 | none | 763 | 8.4 | 76 |
| tt | after, load 4 to 7 | 6.53 | 10.84 | 5.77, 0.63, 6.53, 6.53, 6.35 | none | 905 | 9.7 | 78 |
| ss, doubled wire load | CI, before | 100 | | 25.2 to 41.6, and 100 for seed 2 | | 1426 | | |
| ss, doubled wire load | after, load 4 to 6 | 100 | 28.44 | 30.00, 100, 25.22, 41.56, 31.64 | none | 1096 | 12.2 | 94 |

CPU time per run varied with the machine's load by up to about 25% between these runs (a pilot run took 15.1 CPU s on average in the run at a load of 4 to 5 and 18.1 to 18.8 s in the after runs at ss and tt), so the CPU figures compare only roughly, and the run counts and time points are the firmer measure. At ss the pilot, reference and baseline runs of the final run had 63408 time points against 75001 before, and the ramps about 10300 against 24430.

The ngspice runs of the after rows, by kind (runs, CPU s):

| Part | ss | ff | tt |
|---|---|---|---|
| Front-end operating point and the two pulses | 3, 43 | 3, 44 | 3, 37 |
| Chain runs and idle operating points | 11, 11 | 10, 10 | 10, 10 |
| Idle baselines | 6, 59 | 5, 74 | 5, 57 |
| Comparator ramps | 10, 64 | 10, 92 | 10, 78 |
| Pilots | 23, 350 | 28, 524 | 27, 507 |
| References | 39, 299 | 28, 281 | 23, 214 |
| In all | 92, 826 | 84, 1024 | 78, 903 |

Against the middle rows, the two laws saved 11 runs at ss, none at ff and cost 2 at tt. At ss they cut six solves by one or two runs, and seed 5 no longer needed its 66.8 mV reference. At ff and tt the far-below law cut seed 1's first pilot (ff) from 6 runs to 2 and seed 3's (tt) from 6 to 3, but at tt the law above the hold placed seed 2's pilot D 1.5 mV under its hold (4 runs against 3), and other solves ended one run later or sooner as their runs fell on either side of zero drift.

### Holds and readings

With the ramps and source stepping alone, every figure that the bench prints at ss came out as in the run before, apart from the chain gain of seed 3 in its sixth digit, two baselines by 0.01 µV and the singular operating points, of which seeds 4 and 5 met two each before and none after. The comparator offsets of the five seeds (−4.667, +10.666, 0.000, −2.667 and +6.666 mV) were also found by the new staircases on the decks of the run before, run again with the same common mode from a scratch script, and matched within 0.4 µV. Source stepping left the samples of an idle, a pilot and a reference deck of seed 1 at ss unchanged to the microvolt and cut 0.3 to 1.6 CPU s a run.

The two laws change where runs start, so they move holds within their solves' brackets. Each solve's zero-drift hold was taken from the logged runs (holdp at the drift's phase, interpolated to zero drift, or moved along a slope of 0.2 where one run ended the solve), and compared between the runs before and after the laws at each corner.

| Change | Holds compared | Largest change (mV) | Runs |
|---|---|---|---|
| Far-below law at 35/V | 31 | 0.016 | seed 3's first pilot, 5 to 4 runs |
| Both laws, far-below at 55/V, against the row above, ss | 30 | 0.050 | 6 solves, and seed 5's 66.8 mV reference no longer read, 11 runs in all |
| The same at tt | 25 | 0.047 | seed 3's first pilot 6 to 3 runs, against 5 solves with 1 run more |
| The same at ff | 25 | 0.104 (0.035 at the slope of 0.3 that the bench used) | seed 1's first pilot 6 to 2 runs and 2 others 1 run each, against 4 solves with 1 run more and seed 1's 14.0 mV reference (2 runs) read as well |

Every hold stayed within 0.1 mV but seed 1's first pilot at ff, which the one-run rule ended 0.14 mV under its hold and which this comparison moves at a slope of 0.2, where the bench used 0.3. Some conversions still changed by one reading step. At ss seed 5's reference at 53.4 mV read 42.98 mV of tap against 39.98 mV (its hold 0.024 mV lower), so its 66.8 mV reference was no longer needed, and its short pilot, now ended by the one-run rule, read 37.20 against 39.98 mV. Seed 5's worst error moved from 11.35% to 6.81% and the corner's from 11.35% to 11.05%. At ff seed 1's short pilot read one step lower (22.63 against 24.22 mV, its hold 0.030 mV higher), which needed its 14.0 mV reference as well and moved its error from −8.46% to −12.50%, and seed 5's 42.7 mV reference read one step higher (34.55 against 30.85 mV, its hold 0.031 mV higher), which moved its error from −4.04% to −7.31%. The corner's worst error therefore rose from 11.64% to 12.50%. A hold that lies within some tens of microvolts of a decision level of the conversions can turn one conversion over whatever ends its solve, as the two tt runs in the section on the Newton search showed, so the row's figure at ss and ff moves by a reading step (3 to 4% of the peak) between runs that differ only in where their solves start.

### Tried and dropped

| Change | Measured on | Result | Kept |
|---|---|---|---|
| A reference expected on the line through the die's own references alone, leaving out its pilots | quick run at ss, seeds 1 to 3 | seed 1's second reference started 3 mV under its hold (3 runs against 2), seed 3's second 12 mV above it (4 against 2), and seed 2 needed a third reference | no |
| The law above the hold for every lone run above it, stepping a margin past the zero | the search on the bench's model rectifier (tests) | from 1 mV above it took 3 runs against 2, and from 7 mV above it ended on a 7 mV bracket whose interpolation missed the hold by 0.15 mV | no, the law now acts only beyond FAR and stops short of the zero |
| KLU (`.option klu`) | idle deck of seed 1 at ss | 13.3 CPU s against 11.7 s, same hold | no |
| A ramp halted at 0.96 ns and resumed with a stop on q | ramp deck of seed 3 at ss | moved the time grid and q by up to 9 µV, and ngspice reported a convergence failure at the first halt | no, the probe on q took its place |

### What is left

The quick run is still over 720 CPU s at every corner (828 to 1096 s in the after runs), and with the ramps cut the pilot and reference runs take about 80% of a corner. A run costs what its deck's devices cost at its time points, so only fewer runs or fewer points cut it further. These were not tried or not finished:

- a better expected hold for the references at ss, where the law bends upwards and a pilot reads like a reference about 7% larger, so that the first reference of a group started up to 16 mV from its hold;
- a pre-roll of 0.2 ns for the idle and reference decks, which moved their holds by under 0.05 mV in the section on operating-point baselines and saves 4 to 8% of their time points;
- fewer time points in the pilot decks, which have about 1230 against 746 for an idle deck, because ngspice restarts at a tenth of its step after every kept point of the shaped pilot;
- the hold of a solve that ends on a wide bracket by the drift tolerance, which the law above the hold makes more common and which linear interpolation across the bracket can miss by about 0.15 mV (model rectifier of the tests).

Seed 4's pass through range 0 at ss (11 runs) was kept, because the decode's re-read in the next range asks for it.
