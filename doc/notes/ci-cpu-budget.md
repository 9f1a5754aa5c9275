# CI CPU budget

CI (`.ci/run`) takes the steps of `make check`: it builds the project, runs the unit tests and runs `signoff run signoff/rx.toml`. signoff starts the runs of its benches in the order of the configuration, bench by bench and corner by corner, eight at a time on this eight-core machine, and it starts the fault reruns only after the last bench has ended. This was found with a throwaway configuration whose command benches only slept and logged their start times (twelve benches of one corner, then two benches at three corners and two faults): the first eight runs started together in the configuration's order, the others as runs ended, and the faults began after every bench had finished. The benches in `signoff/rx.toml` are therefore listed with the longest runs first, and the flow leads.

signoff sets `OMP_NUM_THREADS=1` for every command, and `nproc` obeys it, so the flow used to route on one thread. `flow/run.sh` now sizes `NUM_CORES` by `nproc --all`, capped at 4.

## Flow on more than one thread

The flow bench was run once on two threads (`NUM_CORES=2 signoff sim signoff/rx.toml flow`), because four would have taken more cores than this work could use. It gave the release's figures (setup slack 0.0172 ns at the slow corner and 0.1211 ns at the fast one, hold slack 0.0113 and 0.0172 ns, no routing violations) in 43.1 minutes and 77.5 CPU minutes. Detailed routing took 29.3 of those minutes and 56 of the CPU minutes. It was then run again from the same global route on one thread (`flow/run.sh do-5_2_route` with `NUM_CORES=1`, in a copy of that run's work folder).

| Step of detailed routing | One thread, CPU = wall (min) | Two threads, CPU (min) | Two threads, wall (min) |
|---|---|---|---|
| pin access | 5.0 | 5.3 | 2.8 |
| first iteration | 15.7 | 17.6 | 9.1 |
| second iteration | 16.8 | 18.8 | 9.6 |

Two threads therefore route about 1.7 times as fast for about 12% more CPU. The one-thread run was stopped after its second iteration. The release CI's whole flow took 37 CPU minutes on one core, about half of what the two-thread run took here on a machine that other simulations kept busy. A run with `OMP_WAIT_POLICY=PASSIVE` used the same 1.9 cores during its first iteration, so the extra CPU is not threads spinning at barriers, and that run was stopped. Four threads were not measured.

## CPU of each bench at tt

Every run below simulated the schematic netlists (the logic bench the model, the reset bench the RTL). They were taken while other simulations kept about seven of the eight cores busy, which makes CPU seconds somewhat longer than on an idle machine.

| Bench | Runs in CI | CPU at tt (min) | Architecture, Budgets (min per run) | Command |
|---|---|---|---|---|
| lane | 4 | 13.1 | 8 | `signoff sim signoff/rx.toml lane --corner tt` |
| model | 3 | 6.4 | 5 | `PYTHONPATH=python build/venv/bin/python -m laokeen.modelbench --corner tt --folder build/ci_model_tt` |
| offset | 3 | 5.8 | 6 | `signoff sim signoff/rx.toml offset --corner tt` |
| pi | 3 | 2.9 | 1 | `signoff sim signoff/rx.toml pi --corner tt` |
| rl | 3 | 0.24 | 1 | `signoff sim signoff/rx.toml rl --corner tt` |
| logic | 1 | 0.53 | 4 with reset | `signoff sim signoff/rx.toml logic` |
| reset | 1 | 0.04 | 4 with logic | `signoff sim signoff/rx.toml reset` |
| pkdet | 4 | not run | 12 | |
| flow | 1 | 77.5 on two threads | 35 | `NUM_CORES=2 signoff sim signoff/rx.toml flow` |

The model bench spends 5.9 of its 6.4 minutes in the characterisation (three pulses 2.4, interpolator sweep 1.4, detector 2.1) and 0.5 in the five model runs.

## Short benches at every corner

After the detector and the ladder were revised, the short benches were run again on the schematic at each corner, two runs at a time while other simulations shared the machine (`signoff sim signoff/rx.toml BENCH --corner NAME`, and the logic and reset benches with no corner). CPU is the user time of the whole command.

| Bench | tt CPU (s) | ss CPU (s) | ff CPU (s) | Longest wall time (s) |
|---|---|---|---|---|
| offset | 424 | 459 | 472 | 511 |
| pi | 191 | 167 | 206 | 212 |
| rl | 10 | 9 | 24 | 24 |
| logic | 34, once | | | 34 |
| reset | 2.2, once | | | 2 |

The offset bench's three runs take 22.6 CPU minutes, against 17 in the estimate below, and the pi bench's 9.4 against 9. Every row figure equals the one that CI gave before the revision.

## Lane

The lane trains the model on the long channel alone, and the model reads only the pulse of the channel it runs, so the lane now characterises the long channel's pulse and leaves out the short and 24 dB ones. `characterise()` takes the channels as a keyword (all three by default) and writes a params file that holds those pulses only.

| Stage | CPU s before | CPU s after |
|---|---|---|
| CTLE ac | 2 | 3 |
| pulse, short channel | 41 | |
| pulse, long channel | 52 | 46 |
| pulse, 24 dB channel | 48 | |
| interpolator sweep | 78 | 77 |
| detector | 122 | 117 |
| model training | 1 | 1 |
| lane transient, 193 bits | 551 | 542 |
| whole bench | 896 | 786 |

Both runs came from `signoff sim signoff/rx.toml lane --corner tt`. Apart from the CPU figures, the 50 other figures that both runs print are equal to the last digit: no errors in 144 bits, 179.289 mVppd and 0.903861 UI of eye, the codes −1, −4, 1 and 19, and 0.246626 pJ/bit. The lane no longer prints short_h1_h0, which the model bench prints at tt, ss and ff from the same pulse deck (−0.180636 at tt).

The lane transient is now 2.81 CPU s a bit, and it alone exceeds the lane's 8 minutes. Its run length is set by the 144 bits that it compares after 1.5 ns of deserialiser start-up, so shortening it would change the bits and eye figures, and it was left as it is.

## Faults

A fault reruns its row's bench at every corner in a patched copy, after every bench of the run has ended, so it costs that bench's CPU three times over and adds its wall time to the end of CI.

| Fault | Slip | Row | Bench | CPU (min) |
|---|---|---|---|---|
| fault_circuit_model | both CTLE load resistors at 19 Ω instead of 190 Ω | trained_long | model | about 10 |
| fault_logic | the Mueller-Muller vote takes the data bit after the error bit | logic_failures | logic, once | about 1.2 |
| fault_circuit | each termination resistor at 100 Ω, the differential value, instead of 50 Ω per side | return_loss | rl | about 1 |
| fault_layout | the flow loses its adder map | setup_slack_slow | flow, `--release` only | |

fault_circuit used to be the slicer's second preamplifier load at 1200 Ω, caught by slicer_offset_data on the offset bench at about 14 CPU minutes. The termination slip is caught by the rl bench, which takes about 15 CPU seconds a corner.

| Corner | return_loss, clean (dB) | return_loss, patched (dB) |
|---|---|---|
| tt | 11.78 | 6.71 |
| ss | 10.04 | 5.47 |
| ff | 13.14 | 8.47 |

The clean figures came from `signoff sim signoff/rx.toml rl --corner NAME` in the project, and the patched ones from the same command in a copy with `tests/faults/termination_per_pair.patch` applied and `make netlists` run. The row's limit is 8 dB, so the slip fails it at tt and ss. signoff's own fault check was also run once, on a copy of the project with a configuration that held only the rl bench and this fault (`signoff run CONFIG --only spec,faults`). It caught the fault (5.47 dB at ss, two of three corners outside), in 48 s and 1.5 CPU minutes including the clean rows.

Both short faults were checked again on the revised detector and ladder. The patched copy gave the same three figures, but at ff its deck with the slicer clocks held low failed source stepping and took the transient fallback (8.48 dB, against 8.47 dB from the deck with the clocks high, which converged), and it cost 51 CPU s against 21 for the clean deck. The logic fault failed 7 of the 17 logic-bench cases (short, long, post_at_minus_limit, plus_200ppm, minus_200ppm, reference_out_of_window and pi_phase_shifted). signoff's own fault check, with a configuration that held only the rl and logic benches and these two faults (`signoff run CONFIG --only spec,faults -j 2`), caught both, fault_circuit at 5.47 dB at ss and fault_logic at 7 checks. Its faults check took 67 s, and the whole run 1.9 minutes and 3.4 CPU minutes.

fault_circuit_model stays on the model bench, because no cheaper bench has a row of the model, and the model bench is now the cheaper of the two that have one (the lane is the other). Its characterisation was cut to about 140 to 175 CPU s a corner (Characterisation CPU, Priors, pulse steps and the sweep's start), so the fault's three runs take about 10 CPU minutes and a little over 4 minutes of wall time, against about 15 and 5 to 6 before. The slip fails trained_long at every corner, in a copy of the project with `tests/faults/ctle_load_resistor.patch` applied and `make netlists` run (`signoff sim signoff/rx.toml model --corner NAME` in the copy).

| Corner | trained_long | trained_short | fail_24db | rp_mv_long | long channel's taps (pre, post) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 1 | 1 | 11.25 | −4, −3 | 232 |
| ss | 0 | 0 | 1 | 3.44 | −3, 2 | 194 |
| ff | 0 | 0 | 1 | 10.75 | −3, −6 | 154 |

The runs at tt and ss took this branch's characterisation at two earlier commits, with the short and 24 dB pulses at 6 ps and at ss with the operating point under KLU, and the run at ff the final one. None of these touches the CTLE's gain, which the fault turns on. The rl bench does not catch the slip. The patched copy read return_loss at 10.13 dB at ss against 10.04 dB clean (`signoff sim signoff/rx.toml rl --corner ss`), because the termination sets the input match.

fault_logic already reruns the logic bench once, after `make model` (0.7 CPU minutes).

## Estimate of a whole CI run

| Part | CPU (min) | From |
|---|---|---|
| build (`make all`) | 1.6 | measured |
| unit tests | 11.5 | measured |
| flow | 35 | Architecture, Budgets |
| lane, 4 runs | 52 | 13.1 at tt |
| pkdet, 4 runs | 48 | Architecture, Budgets |
| model, 3 runs | 19 | 6.4 at tt |
| offset, 3 runs | 17 | 5.8 at tt |
| pi, 3 runs | 9 | 2.9 at tt |
| rl, logic and reset | 1.3 | measured at tt |
| faults | 21 | the table above |
| total | about 217, or about 260 with the flow as measured on two threads | |

This is over the 150 CPU minutes that a two-core machine allows. Against the Budgets table, the lanes are 20 minutes over, the model bench 4 and the interpolator bench 6, and the table itself adds up to about 158 minutes before the unit tests and the faults, of which the model bench's rerun alone takes 19. The unit tests (918 tests, `build/venv/bin/python -m pytest -q -x tests -p no:cacheprovider`) took 11.1 minutes on one core, 2.1 of them in the flow's floorplan test and most of the rest in the logic's tests under `tests/rtl`. Run ahead of signoff, as `make check` runs them, they add their whole time to CI, so `.ci/run` starts them in the background after the build and waits for them after signoff's run. A failed test fails CI in both cases.

A list-scheduling estimate with these figures, the flow at 35 CPU minutes on four threads and perfect sharing of the cores gives about 24.5 minutes of benches and 6.6 minutes of faults on eight cores. With the build and the unit tests ahead of signoff that makes about 44 minutes, and with the unit tests beside it about 34 minutes, against 30. With the flow at 87 CPU minutes on four threads (the two-thread run plus 12%), the flow ends last at about 32 minutes and CI takes about 40. None of this was checked by a whole CI run.

## Clean-clone CI of the revised detector

A clean clone of commit c0e19e5 ran `.ci/run` with an empty HOME on this eight-core machine while nothing else ran. It ended in SIGNOFF OPEN (spec 28 of 30 items, the other two pending; faults 3 of 3 caught), the unit tests passed (1200), and it took 63.8 minutes and 321 CPU minutes (317 user, 4 system).

| Bench | Runs | CPU of each run (s) |
|---|---|---|
| pkdet | tt, ss, ff, ss with doubled wire load | 1231, 1986, 1458, 1425 |
| lane | tt, ss, ff (ss with doubled wire load stopped in its characterisation) | 926, 885, 954 |
| model | tt, ss, ff | 438, 413, 435 |
| offset | tt, ss, ff | 425, 415, 430 |
| pi | tt, ss, ff | 181, 170, 175 |

The flow routed on four threads and was the last bench to end. The faults took 772 s of wall time after the benches, most of it the model bench under the CTLE load fault.

## Clean-clone CI after the CPU cuts

A clean clone of commit ca9683d ran `.ci/run` with an empty HOME on this eight-core machine while nothing else ran. It ended in SIGNOFF OPEN (spec 28 of 30 items, the other two pending; faults 3 of 3 caught in 431 s), the unit tests passed (1267 in 601 s), and it took 52.0 minutes and 257 CPU minutes (252.6 user, 4.5 system).

| Bench | Runs | CPU of each run (s) | CPU in all (min) |
|---|---|---|---|
| pkdet | tt, ss, ff, ss with doubled wire load | 1074, 1446, 1358, 1426 | 88.4 |
| flow | once, four threads | 4056 | 67.6 |
| lane | tt, ss, ff, ss with doubled wire load | 570, 519, 579, 556 | 37.1 |
| model | tt, ss, ff | 319, 286, 329 | 15.6 |
| offset | tt, ss, ff | 277, 276, 274 | 13.8 |
| pi | tt, ss, ff | 200, 159, 215 | 9.6 |

signoff does not start the runs in the order of `signoff/rx.toml`. The runs' folders were made in the order of the rows of the locked limits that their benches print (lane, rl, pkdet, offset, pi, model, logic, reset, flow, then the rows with doubled wire load), so the flow started 17 minutes after the benches, routed to the end at about 41 minutes and was the last bench to finish. The throwaway configuration of the first section did not show this, and the order of the benches in `signoff/rx.toml` therefore does not set when the flow starts. The spec check took 2593 s, and the faults, which run after it, 431 s.

The cuts that made the difference are recorded in the design notes on the characterisation's CPU, the detector bench's CPU, the offset bench's CPU, the unit tests' CPU, the ladder's switch tree and the flow's CPU. The detector bench is still the largest share, at 18 to 24 CPU minutes a corner against the 12 of the plan, and the flow takes 67.6 against 35.

## CPU time beside other runs

Earlier notes scaled CPU figures taken on a busy machine by 1.5 to 1.8 to compare them with an idle one. A direct measurement does not bear that out. One detector reference deck at tt (`refp_5_h2`, schematic, from `make pkdet-shape`) took 25.8 and 26.7 CPU s alone, 22.4 s beside seven busy shell loops, 23.6 to 25.0 s in each of eight copies run at once, and 23.8 to 26.1 s in each of sixteen copies at once (`/usr/bin/time`, ngspice on one thread). This machine's eight cores therefore give a run the same CPU time whether or not seven or more others share them, and a bench's CPU measured alone stands for its CPU in CI.

## Clean-clone CI with the layout built first

A clean clone of commit 4d363bb ran `.ci/run` with an empty HOME on this eight-core machine while nothing else ran. It ended in SIGNOFF OPEN (spec 28 of 30 items, the other two pending; faults 3 of 3 caught in 444 s), the unit tests passed (1311 in 552 s), and it took 42.6 minutes and 230 CPU minutes (226.7 user, 3.3 system). This is the third recorded attempt at the CPU total, after 321 minutes at c0e19e5 and 257 at ca9683d.

| Part | Runs | CPU of each run (s) | CPU in all (min) |
|---|---|---|---|
| pkdet | tt, ss, ff, ss with doubled wire load | 1111, 1112, 1254, 1016 | 74.9 |
| layout (`make layout` beside the unit tests) | once, detailed routing on four threads | 3457 | 57.6 |
| flow bench (stamp current, timing sessions only) | once | 66 | 1.1 |
| lane | tt, ss, ff, ss with doubled wire load | 520, 500, 554, 456 | 33.8 |
| offset | tt, ss, ff | 308, 307, 291 | 15.1 |
| model | tt, ss, ff | 265, 228, 280 | 12.9 |
| pi | tt, ss, ff | 166, 189, 178 | 8.9 |

The file times of the run folders give the order. signoff started its first eight runs at 15:57:39, a minute and a half after the clone, while the layout and the unit tests had started a few seconds before. The lanes ended at about 16:10, the detector bench at tt, ss and ff at 16:16 to 16:17, and the detector bench with doubled wire load, which signoff starts with the last rows of the lock, ran from 16:15:44 to 16:27:12. The flow bench started at 16:13:58 and waited on the layout's lock until the layout ended at 16:30:42. The spec check ended at 16:31:09 and the faults at 16:38:33.

The layout was therefore the last part of the spec check. Its steps up to global routing run on one thread, and beside eight bench runs (twelve ngspice processes while the detector bench ran two seeds at once) and the unit tests they got 73 to 78% of a core, so they took 19 minutes of wall time for 12.6 CPU minutes. Detailed routing then took 12.3 minutes on four threads. The faults add 7.4 minutes after the spec check, most of it the model bench at three corners under the CTLE load fault.

Against the plan's 150 CPU minutes, the detector bench is 27 minutes over its 48, the layout 23 over its 35, the lanes 2 over their 32, the offset bench within its 18, the model bench within its 15 and the interpolator bench 6 over its 3. The faults (about 14 CPU minutes) and the unit tests (about 9) come on top.

## Clean-clone CI on a faster machine

A clean clone of commit 0aca22d, whose design is that of 4d363bb, ran `.ci/run` with an empty HOME on an eight-core machine while nothing else ran. It ended in SIGNOFF OPEN (spec 28 of 30 items, the other two pending; faults 3 of 3 caught in 193 s), the unit tests passed (1311 in 191 s), and it took 16.9 minutes and 93 CPU minutes (90.9 user, 2.2 system). Every bench printed the figures of the run at 4d363bb (lane eye 160.5, 122.9 and 140.6 mVppd, detector error 10.09% at ss and 9.03% at ff, error slicer offset 12.52 mV at ss).

| Part | Runs | CPU of each run (s) |
|---|---|---|
| pkdet | tt, ss, ff, ss with doubled wire load | 409, 408, 479, 470 |
| lane | tt, ss, ff, ss with doubled wire load | 205, 193, 214, 218 |
| offset | tt, ss, ff | 120, 122, 118 |
| model | tt, ss, ff | 111, 107, 129 |
| pi | tt, ss, ff | 71, 63, 74 |

The same decks took 2.1 to 3.0 times less CPU than at 4d363bb, so the machine, and not the project, made the difference. The budget of 150 CPU minutes and 30 minutes is met on this machine and was missed by 80 CPU minutes on the earlier one, so `ci_cpu_total` stays open until the project meets it on both.
