# Lane bench CPU

The lane transient runs the whole slice on transistors (1487 devices) over the long channel for 193 bits of PRBS7 and compares 144 of them. It took 358 CPU s of a 569 CPU s bench at tt (`python -m laokeen.lane --corner tt`, schematic, the code of commit ca9683d), and in the clean-clone CI of that commit about 330 to 540 s, against the 5.5 CPU minutes that the Budgets table of the architecture leaves it after the characterisation.

## Where the time goes

The deck was run again by hand from the tt run's folder with `rusage all` added, once to 20 ps for the operating point and once to 3 ns. The figures for the whole run come from the same deck with the solver changed to KLU, whose time points and iterations matched the original's to within one iteration over the first 3 ns.

| Part | Time points | Newton iterations | CPU (s) |
|---|---|---|---|
| operating point, source stepping | | 1965 | about 39 |
| transient, 11.87 ns | 3864 | 14869 | about 320 |

Matrix load took 85 to 90% of every run, and factor and solve the rest, so the CPU follows the number of Newton iterations times the devices loaded. ngspice loads every device at every iteration, so the blocks share the load as their device counts do: the ladder 35%, the interpolator 16%, the detector 15% and the front end, clock buffer and deserialiser together 34%. The ladder only holds the error slicers' threshold in mission mode and the detector is idle, but neither can leave the deck, because the lane judges every block on transistors. The detector is already disabled by its own enable (`pk_en` low, as the logic leaves it after its last reading), and the bench holds the comparator's clock and the reading and reference codes low.

No time point was rejected, and the transient took 3.85 Newton iterations a point. The points were not set by truncation error. 2214 of the 3863 steps ran at the 4 ps maximum, while 335 were under 0.5 ps, 331 between 0.5 and 1 ps and 335 between 1.5 and 2 ps. Every corner of the transmitter's PWL EMFs is a breakpoint (two a symbol change, 329 within the run), and after each one ngspice restarted from a step under 0.5 ps and took three steps to reach 4 ps again. The two sine clock sources set none.

Plain Newton fails on the lane's operating point before source stepping starts. Without it the 20 ps deck found its operating point in 695 iterations instead of 1965, and took 19.5 CPU s instead of 41.2.

## Changes

| Change | Where |
|---|---|
| `.option noopiter`, so source stepping starts at once | `lane_deck()` |
| transmitter EMFs as behavioural sources (`v=pwl(time, ...)`) through the same PWL points, which set no breakpoints | `lane.transmitter()` |

The transmitter keeps the bench transmitter's 50 Ω source resistors and 200 fF pads, and a final flat segment holds the last level, because `pwl()` extends its last slope past the last point. A unit test runs both transmitters into matched 50 Ω loads in ngspice, checks the PWL transmitter's levels of a three-tap pattern to 0.1 mV, and holds the behavioural one within 1 mV of it at the end of every bit and in the middle of every edge.

The operating point found without plain Newton matched the old one within 0.2 mV on every one of the 1138 node voltages that ngspice printed (the 20 ps decks at tt). The behavioural transmitter put 2966 of the 2975 steps at 4 ps.

## Figures

The before rows are the bench's own `run()` from a scratch script that reused the characterisation of a finished run and ran only the lane transient with the old deck, so each pair had the same codes and the same centre. At tt with nominal wire load the finished run was the tt run above, whose own figures are the before row. The other before rows reused the runs of `signoff sim signoff/rx.toml lane --corner ss -j 1` and `--corner tt -j 1` on this branch, whose own figures are the after rows. Every run shared the machine with seven or so other simulations, which makes CPU seconds somewhat longer than on an idle machine.

| Run, schematic | Errors | Bits | Eye height (mVppd) | Eye width (UI) | Energy (pJ/bit) | Model against transistors (%) | Transient (CPU s) |
|---|---|---|---|---|---|---|---|
| tt, before | 0 | 144 | 136.054 | 0.826456 | 0.261718 | 1.199 | 358 |
| tt, after | 0 | 144 | 136.069 | 0.825709 | 0.261688 | 1.210 | 247 |
| ss, before | 0 | 144 | 122.968 | 0.792684 | 0.200347 | 1.645 | 310 |
| ss, after | 0 | 144 | 122.938 | 0.791656 | 0.200359 | 1.621 | 229 |
| ss with doubled wire load, before | 0 | 144 | 147.035 | 0.841184 | | 5.052 | 301 |
| ss with doubled wire load, after | 0 | 144 | 146.781 | 0.840569 | | 4.887 | 248 |
| tt with doubled wire load, before | 0 | 144 | 116.964 | 0.804588 | | 1.066 | 327 |
| tt with doubled wire load, after | 0 | 144 | 116.994 | 0.803824 | | 1.092 | 237 |
| ff, CI of ca9683d | 0 | 144 | 119.9 | 0.832 | 0.356 | 0.96 | |
| ff, after | 0 | 144 | 119.903 | 0.832046 | 0.355404 | 0.930 | 304 |

The largest moves are 0.25 mVppd of eye height at ss with doubled wire load and 0.0010 UI of eye width at ss, against the 1 mVppd and 0.01 UI allowed. The codes stayed −4/32, −5/32, interpolator code 2 and threshold code 15 at tt and −4/32, −6/32, 58 and 16 at ss. The error slicers fired on the same share of ones (14.1% at tt, 12.5% at ss) and never on zeros, and the deserialiser's latency moved by 0.3 ps at tt and 0.04 ps at ss. The runs with doubled wire load trained to −4/32, −4/32, 57 and 18 at ss and to −4/32, −6/32, 0 and 15 at tt.

`signoff sim signoff/rx.toml lane --corner tt -j 1` on this branch printed the tt after row to the last digit, with 206 CPU s of transient in a bench of 403 CPU s (196 of them characterisation), and 444 CPU s with doubled wire load (206). The ss run took 337 CPU s for the whole bench with nominal wire load (107 of characterisation) and 446 with doubled wire load (196). The ff row came from `python -m laokeen.lane --corner ff` on this branch, in 519 CPU s (214 of characterisation), at −4/32, −5/32, 6 and 12. Its transient is the longest at 304 CPU s, which leaves it 8% under the 330 s. At tt the transient took 12331 Newton iterations at 2976 time points after the change, against 14869 at 3864 before it. Before it the ss run took 14274 iterations at 3864 points, and the runs with doubled wire load 13664 at 3759 (ss) and 14708 at 3859 (tt).

## Tried and dropped

Each option below was added to the 3 ns deck at tt, which already skipped plain Newton (975 points and 3762 iterations, the same as without it). The CPU seconds of these runs moved by up to 15% with the machine's load, so the points and iterations are what compares.

| Option | Time points | Newton iterations | Result |
|---|---|---|---|
| KLU | 975 | 3761 | same eye to the last digit over the whole run, factor and solve about 5% of the CPU, but source stepping met a singular matrix on the detector's tail node (`xpk.nx3n`) and the log check refuses the deck |
| `reltol=2e-3` | 975 | 3703 | 1.6% fewer iterations, not worth the looser tolerance |
| `method=gear` | 978 | 3854 | two rejected points and more iterations |
| `abstol=1e-9`, with the behavioural transmitter | 758 | 3134 | against 3136 without it, so the current tolerance does not set the iterations |
| 5 ps maximum step | 830 | 3339 | 11% fewer iterations, left out because the eye was not run at that step and the two changes above already meet the budget |
| nodeset from the front end's own operating point, without the odd slicers (20 ps deck) | | 810 at the operating point | 40.6 CPU s against 41.2, and 55.7 s together with `noopiter` |

The start-up bits before the compared ones were left as they are, because the first compared word and the eye's first bit are both set from the eye centre, and fewer start-up bits would compare other bits of the pattern.
