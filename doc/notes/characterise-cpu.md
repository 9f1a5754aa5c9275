# Characterisation CPU

The model and lane benches characterise the blocks again at their corner before they run, so the characterisation is paid in every run of the model bench (three corners, and three more under the CTLE load fault) and of the lane bench (four runs). In the clean-clone CI run of commit c0e19e5 it took 380 to 406 CPU s a corner in the model bench and 314 to 321 s in the lane bench, against the 2.5 CPU minutes that the Budgets table of the architecture gives it. Matrix load takes about 83% of every deck's CPU (ngspice `rusage` of the long channel's pulse deck at tt), so only fewer time points, fewer Newton iterations or fewer runs save time. Four stages of the characterisation and the lane transient were changed, and the ctle ac run and the model runs were left as they were.

## Changes

| Stage | Before | After |
|---|---|---|
| front-end operating point | plain Newton, then source stepping | source stepping at once (`.option noopiter`) |
| pulses | 2 ps steps | 4 ps steps (`MODEL_PULSE_STEP`) |
| interpolator sweep | 2 ps steps | 4 ps steps |
| detector | 19 to 22 runs a corner | 14 to 15 runs a corner |
| lane transient | 2 ps steps | 4 ps steps |

Plain Newton failed on the front end's operating point in every such deck of the CI run, which then went on to source stepping, and its failed iterations took about half of the deck's 12.8 CPU s at tt. Without them the deck took 6.7 CPU s, and every node voltage came out within 43 µV of the old solution (`operating_point.sp` of the CI run at tt, run by hand both ways). The pulse decks take these voltages only as a nodeset.

The pulse decks run at their largest step throughout (1719 points for 1700 steps of 2 ps, two Newton iterations a point), so a 4 ps step halves them. `pulse()` itself keeps 2 ps for the detector bench and the shape runs, and only the characterisation asks for 4 ps. A largest step of 8 ps read the long channel's peak 0.7% low, and one of 10 ps with `trtol=1` stopped on the time step.

The detector's solves now start closer and end sooner:

- Each corner's earlier settled idle hold and pilot P readings at 15, 30 and 50 mV (`PRIORS`) give the solves' first holds, and the pilot P points found so far correct them as before. Any other corner starts from the tt table as before.
- The first hold lies 0.5 mV above the prediction (1 mV before), and the reference's 0.1 mV.
- The step is the drift over the slope of the solve before it, without the stretch of 1.4. Across the CI run's solves the stretch that would have landed each second run on the settled hold lay between 0.85 and 1.35.
- A solve ends once its last drift is within tolerance, even with every sample on one side of the settled hold, and the hold is then extrapolated from the two samples of least drift (`pklaw.solve` with `bracketed=False`). Before, a second run within tolerance on the same side forced a third.
- The reference solve ends after its first run when that run drifts less than the pilots' 0.1 mV a period, and its hold is then extrapolated along the slope of the solve before it (`single` and `slope` of `pklaw.solve`). Pilot D at 40 mV had a slope within 13% of the reference's own at every corner of the CI run, so the extrapolation can move the hold by up to 0.08 mV at ss, and by at most 0.03 mV in the runs below. A reference run costs about 30 CPU s, six pilot runs, because it holds the whole ladder and keeps the clocks running at 5 ps.

`drift_slope` takes the two samples of least drift where no pair brackets the settled hold (`one_side=True`), and the characterisation's own `newton_periods` and `settle_time` use it so. The detector bench calls it without, as before.

## Tolerances

Each figure that a change touches was compared with the CI run of c0e19e5 at the same corner, all from the schematic. The limits stated here are those of this work.

| Figure | Tolerance | tt | ss | ff |
|---|---|---|---|---|
| pulse peaks, three channels (change) | 0.5% | +0.05, −0.10, −0.11% | −0.01, −0.08, −0.05% | +0.22, −0.03, −0.08% |
| cursors h−2 to h3 at the old peak phase, largest change (% of h0) | 0.5 | 0.22 | 0.20 | 0.21 |
| interpolator law, common shift (ps) | 0.5 | +0.35 | +0.26 | +0.44 |
| interpolator law, largest change about that shift (ps) | 0.1 | 0.05 | 0.03 | 0.04 |
| INL of the law (°), before and after | 0.1 | 3.42, 3.38 | 4.37, 4.34 | 2.72, 2.70 |
| detector runs, before and after | | 21, 14 | 22, 14 | 20, 15 |

The 4 ps pulses differ from the 2 ps ones by up to 0.65% of the short channel's peak on its steepest edge, where a fraction of a picosecond of delay moves the sample, and by at most 0.24% elsewhere. The 4 ps sweep delays ck by about 0.35 ps at every code, as the interpolator bench found for the same step, and leaves the steps between codes within 0.03°.

Detector readings above the idle hold (mV), before and after.

| Corner | Pilot P 15, 30, 50 | Pilot D 20, 40 | Reference | Idle hold | settle_up_ns |
|---|---|---|---|---|---|
| tt before | 16.30, 49.39, 86.54 | 16.29, 55.02 | 75.74 | −0.03 | 5.89 |
| tt after | 16.17, 49.42, 86.54 | 16.32, 55.31 | 75.33 | 0.04 | 5.73 |
| ss before | 2.13, 13.90, 38.55 | 1.91, 15.78 | 26.52 | 0.03 | 11.65 |
| ss after | 2.07, 13.89, 38.64 | 1.85, 15.75 | 26.48 | −0.02 | 9.82 |
| ff before | 22.04, 57.48, 95.42 | 22.56, 62.31 | 85.85 | 0.05 | 3.19 |
| ff after | 22.06, 57.47, 95.50 | 22.64, 62.61 | 85.79 | 0.00 | 3.41 |

Every pilot reading moved by at most 0.13 mV except pilot D at 40 mV, which moved by 0.30 mV at tt and ff. That one follows the pulse shape (it moved by 0.35 mV at tt with the old solves and the 4 ps pulse). The reference moved by 0.40 mV at tt. The old solve stopped it at +0.22 mV of drift a period and the new one at −0.06 mV, and the period mean moves by about 0.9 of the last drift, so most of that is the old run's error. The laws written to the params file moved by at most 1.4% at tt, 0.7% at ff and 2.9% at ss between 0.2 and 1.6 times their last peak, the largest at the lowest peaks, where the readings at ss are about 2 mV and the solves' 0.1 mV is 5% of them.

settle_up_ns comes from the slope between the samples nearest the settled hold. The old figure at ss came from a pilot P solve whose last two samples lay 3.4 mV apart and took in the flatter drift far above the hold, while the new samples lie within 0.8 mV of it, so the new figure is nearer the small-signal settling time. No model figure moved with it.

## Model figures

From `PYTHONPATH=python build/venv/bin/python -m laokeen.modelbench --corner C --folder build/mb_C` on this branch, against the CI run of c0e19e5.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| trained_short, trained_long, fail_24db | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| lock_time_short_us | 11.727 | 11.727 | 11.203 | 11.203 | 12.394 | 12.510 |
| lock_time_long_us | 11.575 | 11.583 | 10.542 | 10.542 | 11.679 | 11.587 |
| taps, long channel (pre, post) | −4, −6 | −4, −6 | −4, −4 | −4, −4 | −4, −5 | −4, −5 |
| taps, short channel (pre, post) | −3, 4 | −3, 4 | −3, 5 | −3, 5 | −4, 3 | −4, 3 |
| taps, 24 dB channel (pre, post) | −4, −10 | −4, −10 | −4, −10 | −4, −10 | −4, −10 | −4, −10 |
| slips at +200 and −200 ppm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

Every figure stayed as it was except the lock times at ff, which moved by +0.12 and −0.09 µs, and the long channel's at tt, by 0.008 µs. With the new params file at ff and the old interpolator law put back in it, the model gave the old 12.394 and 11.679 µs, and with the old pulses or the old detector laws put back it gave the new figures within 0.005 µs (the built model run by hand on the mixed params files, short and long cases, 10^6 bits, seed 1). The lock time therefore follows the 0.44 ps shift of the law through the phase scan, which picks its code among steps of 1.95 ps.

## CPU

CPU seconds of each stage. "Before" is the CI run of c0e19e5, eight runs sharing eight cores. "After" is the model bench runs named above, taken while other simulations kept the load average of the eight-core machine between 7 and 8.7, so the two are comparable but not equal.

| Stage | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| operating point and ctle ac | 15.0 | 8.9 | 7.8 | 4.9 | 7.6 | 4.2 |
| pulse, short channel | 55.0 | 31.3 | 50.6 | 34.5 | 51.6 | 23.4 |
| pulse, long channel | 56.4 | 30.9 | 54.7 | 32.8 | 55.3 | 24.5 |
| pulse, 24 dB channel | 47.1 | 32.7 | 49.7 | 32.6 | 52.7 | 24.8 |
| interpolator sweep | 90.0 | 58.8 | 75.5 | 47.1 | 90.4 | 57.1 |
| detector | 142.0 | 92.5 | 142.4 | 75.8 | 146.1 | 75.5 |
| characterisation | 405.5 | 255.1 | 380.7 | 227.6 | 403.7 | 209.4 |
| model bench | 438.4 | 291.2 | 413.0 | 250.2 | 434.8 | 237.6 |

On a lightly loaded machine (load average 2 to 4), the CI run's own decks at tt took 48.4 CPU s for the long channel's pulse at 2 ps and 21.8 s at 4 ps, 73.6 s for the sweep at 2 ps and 32.8 s at 4 ps, and 12.8 s for the operating point against 6.7 s without plain Newton. A pilot run took 5.1 s and a reference run 31.6 s.

The model bench now meets its 5 CPU minutes at every corner. The characterisation does not meet 2.5 minutes. Of the 210 to 255 CPU s that remain, the three pulses take about 95 and the reference run 30 to 35, and both decks hold the whole ladder, so they shrink with it.

## Lane

The lane transient runs at its largest step nearly throughout (1736 points and 5995 Newton iterations in the first 3 ns at 2 ps), so it was run again at wider steps from the same characterisation. Each run below used the lane's own transient deck with only its step changed (the bench's post-processing on a copy of the run folder, from a scratch script). At ss and ff the decks and codes came from the CI run of c0e19e5, whose figures at 2 ps are the reference.

| Corner, step | errors, bits | eye_height_mvppd | eye_width_ui | energy_pj_per_bit | transient (CPU s) |
|---|---|---|---|---|---|
| tt, 2 ps | 0, 144 | 116.959 | 0.8049 | 0.26052 | 550 |
| tt, 2.5 ps | 0, 144 | 116.982 | 0.8048 | 0.26054 | 540 |
| tt, 4 ps | 0, 144 | 116.994 | 0.8046 | 0.26059 | 372 |
| ss, 2 ps (CI) | 0, 144 | 147.856 | 0.8420 | 0.19895 | 566 |
| ss, 4 ps | 0, 144 | 147.589 | 0.8413 | 0.19895 | 375 |
| ff, 2 ps (CI) | 0, 144 | 119.701 | 0.8330 | 0.35542 | 639 |
| ff, 4 ps | 0, 144 | 119.756 | 0.8325 | 0.35559 | 410 |

At 4 ps every figure stayed within 0.2% of the 2 ps run, against the 1% allowed, so the lane now runs at 4 ps (`lane.STEP`). In the first 3 ns at tt, 3 ps and 4 ps took 24% and 37% fewer Newton iterations than 2 ps (`rusage` of the deck cut at 3 ns, run back to back). The CPU seconds of the table were taken under different loads and compare only roughly. The lane at ss and ff was not run with this branch's characterisation, and the lane with doubled wire load at ss was not run at 4 ps.

The bench was then run once at the end (`signoff sim signoff/rx.toml lane --corner tt` after `make all`, which also ran tt with doubled wire load beside it), against the CI run of c0e19e5.

| Figure | CI, c0e19e5 | This branch |
|---|---|---|
| errors, bits compared | 0, 144 | 0, 144 |
| eye_height_mvppd | 116.892 | 116.994 |
| eye_width_ui | 0.8051 | 0.8046 |
| energy_pj_per_bit | 0.2611 | 0.2606 |
| model_eye_error_pct | 0.97 | 1.10 |
| tap_pre, tap_post, pi_code, threshold_code | −4, −6, 2, 15 | −4, −6, 1, 14 |
| ctle ac with the operating point (CPU s) | 14 | 7 |
| pulse, long channel (CPU s) | 56 | 32 |
| interpolator sweep (CPU s) | 102 | 48 |
| detector (CPU s) | 149 | 75 |
| characterisation (CPU s) | 321 | 162 |
| lane transient, 193 bits (CPU s) | 604 | 406 |
| whole bench (CPU s) | 926 | 568 |

Both runs shared the machine with seven or so other simulations. The lane is at 9.5 CPU minutes against its 8, and its transient at 2.1 CPU s a bit still holds the whole ladder, which is 46% of its transistors.

The model chose codes one step away from those of the CI run on the new params file. The run with doubled wire load at tt met its rows too (136.0 mVppd, 0.827 UI), with 20 detector runs and 214 CPU s of characterisation, because the tt priors lie far from its readings. The characterisation at ss with doubled wire load (the long channel alone on a standalone ss header with `.param cwire=3e-16`, from a scratch script) ran to its end with 17 detector runs in 133 CPU s, and read pilot P at 1.26, 8.69 and 27.94 mV.

## Priors, pulse steps and the sweep's start

After the matched rectifier amplifiers the idle hold settled at 117 to 123 mV instead of the 126 to 135 mV that the detector's priors gave, so the idle solve took five to nine runs, and pilot D and the reference often started 1 to 2 mV away from their settled holds. The priors (`PRIORS`) now hold the start holds that settled in this branch's runs at each corner, and the pilot D ratios and the reference's pilot P peak are given for each corner as well. They are start holds, not readings, because the period mean that a reading takes lies 0.2 to 1.7 mV above the start hold that settles, and the reference's prior taken from its reading started 0.7 mV high at ss and cost a second 25 CPU s run. Every solve starts 0.1 mV above its prediction (0.5 mV before for the pilots). A pilot D solve whose first run drifts less than 0.1 mV a period now ends there, with its hold extrapolated along the drift slope of the solve before it, as the reference's did. Pilot P keeps at least two runs, because settle_up_ns is the slowest of the pilot P solves' drift slopes. The slowest was the 15 mV pilot at tt and the 50 mV pilot at ss, so no single solve can give it.

Three decks became shorter. The short channel's pulse ends at 2.4 ns instead of 3.4 ns, and the 24 dB channel's pulse runs at 6 ps. The interpolator sweep holds code 0 for 2 ns before its first window instead of 3 ns. In the sweep at ss code 0 read within 0.01 ps of its 3 ns value from 2 ns on, and 2 ns is a whole number of bench clock periods, so every later code change falls at the same clock phase as before.

| Stage | Before | After |
|---|---|---|
| idle solve | 5 to 9 runs | 3 runs (the gate run and two) |
| pilot D solves | 2 or 3 runs each | 1 run each |
| reference solve | 1 or 2 runs | 1 run |
| short channel's pulse | 3.4 ns at 4 ps | 2.4 ns at 4 ps |
| 24 dB channel's pulse | 3.4 ns at 4 ps | 3.4 ns at 6 ps |
| interpolator sweep | code 0 held 3 ns | code 0 held 2 ns |

The short channel peaks about 0.7 ns after launch and stays under 0.1% of its peak past 2.4 ns, and what is cut off sums to 0.3% of h0. The long and 24 dB channels still carry 0.9% and 3.7% of their h0 between 3.0 and 3.4 ns, so they keep 3.4 ns.

### Tried and not kept

| Change | Result |
|---|---|
| every pulse at 6 ps | cursors at the old peak phase within 0.35% of h0, but pilot D at 40 mV, shaped by the long channel's pulse, read 2.5% higher at ss and the model trained the long channel at (−3, −3) instead of (−4, −6) |
| short channel at 6 ps | short_h1_h0 went from −0.131 to −0.114 at ss and from −0.171 to −0.167 at tt, because its flat top put the peak sample 3 ps later. The model's codes on the short channel did not move, and its lock time moved by 0.012 µs at ss |
| pulses at 8 ps | cursors moved by up to 0.8% of h0 |
| KLU (`.option klu`) | no saving on any transient deck (matrix load is 85 to 96% of each), the reference deck warned of a singular matrix, and the operating point took 3.7 CPU s against 6.9 s at ss but failed at tt, where the sparse fallback cost the time twice |
| every eighth code in the sweep | the interpolated codes missed the measured ones by up to 1.7 ps |

The KLU and step figures came from the ss decks of the bench run before this change (`signoff sim signoff/rx.toml model --corner ss`), rerun by hand with `rusage all` and only the option or step changed.

### Profile

Each deck of the characterisation at ss before the change, from ngspice's `rusage all`. Nearly all of the CPU is matrix load, which scales with the transistors in the deck times the Newton iterations.

| Deck | Transistors | Time points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| operating point (source stepping) | 889 | | | 6.9 |
| pulse, short channel, 3.4 ns at 4 ps | 889 | 869 | 1770 | 24.6 |
| idle run | 239 | 131 | 260 | 1.3 |
| pilot P run, 30 mV | 239 | 692 | 1824 | 6.5 |
| pilot D run, 40 mV | 239 | 530 | 1437 | 4.2 |
| reference run | 757 | 746 | 2088 | 25.3 |
| interpolator sweep, 16 codes | 387 | 3034 | 11451 | 53.2 |

Of the front end's 889 transistors the ladder holds 518 and the detector 220, and the CTLE four. The sweep takes 3.8 Newton iterations a point against about two in the pulse decks, and its clock buffer and slicers switch in every period.

### Figures

Every figure from the schematic. Before is `signoff sim signoff/rx.toml model --corner C` on commit 0f6fd47, after is the same command on this branch. No run at ff was made before the change, and the ff column is the run with the new priors, compared further down with a run of this branch with the old ones.

| Figure | Tolerance | tt before, after | ss before, after |
|---|---|---|---|
| pulse peaks, short, long, 24 dB | 0.5% | 0, 0, −0.01% | 0, 0, −0.04% |
| cursors h−2 to h19 at the old peak phase (% of h0) | 1 | 0, 0, 0.23 | 0, 0, 0.17 |
| INL of the interpolator law (°) | 0.1 | 3.38, 3.37 | 4.34, 4.39 |
| steps of the law, largest change (°) | 0.1 | 0.03 | 0.02 |
| law's common shift (ps) | | −0.003 | +0.005 |
| pilot P at 15, 30, 50 mV (mV) | 1% | 14.21, 46.88, 83.45 and 14.32, 46.84, 83.37 | 2.48, 16.12, 42.83 and 2.51, 16.13, 42.97 |
| pilot D at 20, 40 mV (mV) | 1% | 13.89, 53.38 and 13.82, 53.40 | 2.07, 17.80 and 2.06, 18.04 |
| reference (mV) | 1% | 73.76, 73.83 | 30.17, 30.30 |
| idle hold, baseline_mv (mV) | | 7.24, 7.21 | 6.16, 6.10 |
| settle_up_ns | | 5.26, 5.30 | 11.52, 11.13 |
| detector runs | | 20, 12 | 20, 12 |

The readings at ss at 15 and 20 mV are about 2 mV, where the solves' tolerance of 0.1 mV a period alone allows 5%, and they moved by 0.03 mV. Pilot D at 40 mV at ss moved by 1.3%, beyond the 1% aimed at. The old solve ended on a run that drifted −0.100 mV a period and extrapolated the hold 0.69 mV down along a secant through a run 2 mV higher. The old deck rerun by hand at the hold that the secant missed (134.400 mV) drifted +0.006 mV a period and read a period mean of 24.109 mV, which puts the settled reading at about 17.95 mV, against the 18.04 mV of the new single run (drift −0.001 mV a period). Most of the change is therefore the old reading's error.

| Model figure | tt before | tt after | ss before | ss after | ff after |
|---|---|---|---|---|---|
| trained_short, trained_long, fail_24db | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| lock_time_short_us | 11.848 | 11.727 | 11.009 | 11.025 | 12.389 |
| lock_time_long_us | 11.579 | 11.579 | 10.542 | 10.542 | 11.587 |
| slips at +200 and −200 ppm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| taps, short channel (pre, post) | −3, 4 | −3, 4 | −3, 4 | −2, 4 | −4, 3 |
| taps, long channel (pre, post) | −4, −5 | −4, −5 | −4, −6 | −4, −4 | −4, −5 |
| rp_mv_long | 97.0 | 97.0 | 42.1 | 46.1 | 89.3 |
| pi_code, long channel | 2 | 3 | 59 | 61 | 7 |
| short_h1_h0 | −0.1711 | −0.1711 | −0.1313 | −0.1313 | −0.1737 |

At ss the model trains the long channel at (−4, −4) instead of (−4, −6) and the short channel at (−2, 4) instead of (−3, 4), and both still train and lock. The pilot D law alone makes the difference. The old params file with the new pilot D laws put in it trained the new codes, and the new file with the old pilot D laws trained the old ones, with every other key of either file making no difference (the built model run by hand on the mixed params files, short and long cases, 10^6 bits, seed 1). The tap search thus turns on about 1% of pilot D's reading at 40 mV at ss. This is a property of the model's training at ss and not of this change, and the detector bench's error rows cover the circuit's own reading.

At tt the short channel locks in 11.727 µs instead of 11.848 µs, at pi code 36 instead of 37, and its rP reads 197.1 mV instead of 203.6 mV. The old params file with only the new short pulse, or with only the new laws, gave the old figures, and with both it gave the new ones, so the shorter tail (0.3% of h0) and the laws' changes of under 1% together move the model's pilot P reading of the short channel across one step of its decode.

At ff the runs with the old priors (`--out build/signoff/model_ff_after`, 20 detector runs, 222 CPU s for the characterisation) and with the new ones (16 runs, 166 CPU s) gave the same model figures, and their laws and reference differ by at most 0.2%. The priors at ff still start pilot P at 15 and 50 mV far enough off to take a third run.

### CPU

CPU seconds of each stage in the runs above. The machine was shared with other simulations (load average 5 to 8), and the same decks took up to 30% more or less CPU from one run to the next (the ss interpolator sweep took 36 to 50 s in three runs), so single figures compare only roughly.

| Stage | tt before | tt after | ss before | ss after | ff after |
|---|---|---|---|---|---|
| operating point and ctle ac | 3.2 | 3.5 | 8.6 | 5.2 | 4.0 |
| pulse, short channel | 21.5 | 16.1 | 22.3 | 11.2 | 15.6 |
| pulse, long channel | 23.6 | 21.3 | 22.4 | 16.5 | 20.8 |
| pulse, 24 dB channel | 22.0 | 14.1 | 22.0 | 11.5 | 15.3 |
| interpolator sweep | 50.9 | 43.5 | 54.3 | 35.8 | 49.9 |
| detector | 106.3 | 71.2 | 93.5 | 57.1 | 60.2 |
| characterisation | 227.5 | 169.9 | 223.1 | 137.3 | 165.8 |
| model bench (the bench's own sum) | 252.9 | 200.5 | 256.2 | 169.7 | 194.1 |
| whole command, user and system | 257.1 | 204.3 | 261.2 | 173.2 | 197.9 |

An earlier run at ss of the same code but the short channel at 6 ps (`--out build/signoff/model_ss_after3`) took 168 CPU s for the characterisation with the same twelve detector runs, so the characterisation now takes about 140 to 175 CPU s a corner for the model bench's three channels. The lane characterises the long channel alone. Its characterisation at tt took 139 CPU s (ctle ac 3.5, long pulse 21.8, interpolator sweep 48.4, detector 65.4 with 12 runs), against 243 CPU s in the lane of the last clean-clone CI, from `characterise.characterise` with `channels=("long",)` on a standalone tt header (a scratch script). The lane's transient was not run. The lane's run with doubled wire load at ss takes the ss priors, which lie far from its readings, so its detector takes more runs.

## Interpolator bench

The interpolator bench was left as it is (about 3 CPU minutes a corner in CI). Its hold of four periods is set by the clock buffer's settling, and a shorter one reads a larger INL (Interpolator bench step and hold). Its step cannot grow either. At 6 ps and at 8 ps the CI run's deck at tt stopped on the time step at 1.05 ns, with ngspice naming the bias cell's enable node (`xbias.enb`). At 5 ps the decks of the CI run read the INL at 2.06° against 2.07° at tt and 2.96° against 3.19° at ss, with no reversal, and the deck at ff stopped on the time step (`pibench.run` with `step=5e-12` from a scratch script, 122 and 127 CPU s at tt and ss). Gear integration at 4 ps saved 5% of the CPU and read the INL at 1.95° against 2.07°, so it was not kept. The bench's code did not change, so it was not run again.

The bench was not changed in the later round either. It simulates 417 transistors (the interpolator 244, the four slicers 104, the clock buffer, bias cell, latches and divider) for 34.5 ns at 4 ps, 65 holds of four periods after 2 ns of start-up. At ss it read no reversal, an INL of 3.19°, steps from 4.43° to 7.53°, code 0 at 60.73 ps, a code 0 repeat of 0.68° and 0.696 mW, in 175 CPU s (`signoff sim signoff/rx.toml pi --corner ss`, 178 CPU s for the whole command), and the same command on this branch gave the same figures in 184 CPU s. About 60 CPU s would need a third of the holds or a third of the time points, and both change what the bench reads. Several interpolators with their own codes in one deck share only the start-up, so they save wall time and not CPU. Each needs its own clock load and a few codes ahead of its first to give that code the history of a one-step move, so four of them would simulate about 4 × 11.5 ns of interpolator against 34.5 ns. The characterisation's sweep reads every fourth code after a move of four codes with four slicers and 5 fF as its load, while the bench reads every code one step after its neighbour with the lane's clock load, so the two do not read the same thing and share no deck.
