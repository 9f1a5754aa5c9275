# Detector reading error at ss and ff, third attempt on the revised detector

The revised detector met pkdet_error at tt (6.53%) but read 11.35% at ss, where seed 2 failed, and 11.64% at ff in the clean-clone CI at ca9683d. This is the third recorded attempt on the revised detector, after the baseline fix and the matched rectifier amplifiers. It raises the load of the chain's last stage, which meets the row at ff and brings four of the five ss seeds within 10.1%, but seed 2 still fails at ss and the chain loses flatness at every corner.

## Where a small pilot is lost

Each figure below is a settled hold of the schematic without mismatch (range 0, polarity 0, the long channel's pilot P, zero-drift solve), with the internal nodes of its last run probed. A scratch script called `pklaw.solve` and `pkshape.chain_ac` for them, and it is not committed. Each "top" is the largest value over the last pilot period, and each "idle" the value of the same node in the idle solve.

| Figure | tt, 21.8 mV | ss, 21.6 mV | ss, 42.1 mV |
|---|---|---|---|
| Gain from the pins to `out` at 3 GHz | 4.08 | 3.02 | 3.02 |
| `track`, top above idle (mV) | 82.6 | 61.4 | 113.9 |
| `peak` less `track`, both idle (mV) | 16.0 | 30.4 | 30.9 |
| `peak`, top above idle (mV) | 65.0 | 32.1 | 73.8 |
| `gp`, top above idle (mV) | 60.7 | 30.4 | 69.6 |
| Hold above idle (mV) | 29.99 | 7.06 | 32.17 |

Three losses add up. The fast peak-hold's amplifier rests its peak node 16 mV above `track` at tt and 30 mV above it at ss, but a pulse lifts the peak node only to about the top of `track` itself (within 2 mV at 21 mV, 9 mV under it at 42.1 mV). Every pulse therefore loses roughly the idle difference, 18 mV at tt and 29 mV at ss, before the slow rectifier sees it. The slow rectifier then keeps half of the rise of `gp` at tt and under a quarter of it at ss at 21.6 mV. Its loss grows with the spike (23 mV at a 30 mV rise, 37 mV at 70 mV), and halving the bleed raised the 21.6 mV hold by only 0.9 mV (below), which points at an amplifier too slow for the 0.3 ns spike rather than at the logarithmic penalty of its follower. Ahead of both, the chain gives 0.74 of its tt gain at ss. Together they put the foot of the law at about 16 mV of peak at ss against about 8 mV at tt, which is where the shape record's range 0 points extrapolate to zero.

The chain's loss at ss is spread over its stages (ac runs of the schematic, ratios at 3 GHz).

| Stage | tt | ss | ff |
|---|---|---|---|
| Range 0 divider | 0.405 | 0.441 | 0.363 |
| Stage 1 | 1.94 | 1.73 | 2.05 |
| Coupling to stage 2 | 0.86 | 0.88 | 0.83 |
| Stage 2 | 2.33 | 2.08 | 2.45 |
| Stage 3 | 2.01 | 1.84 | 2.03 |
| Coupling to stage 4 | 0.86 | 0.89 | 0.83 |
| Stage 4 to `out` | 1.49 | 1.33 | 1.61 |

The stage gains are set mostly by the pairs' gm and not by the resistor ratio, because 1/gm (0.60 kohm at tt, 0.78 kohm at ss in stage 2) is three times RS/2. The operating point shows NA21 at 1.66 mS and 118 µA at tt, 1.28 mS and 117 µA at ss and 2.10 mS and 138 µA at ff. With the loads' rscale its gm·R falls 11.3% at ss. More than half of that is the core (NB3's gm times RB2 falls 6.3% at ss). The tails add the rest, because they have only 0.11 to 0.14 V across them at ss (NA23's gds 0.24 mS against 0.10 mS at tt), so they carry 1.72 times the core current there against 1.85 at tt.

The bench's seeds lose in three ways.

- Seed 2 at ss reads its pilot D references in polarity 1 on the foot. The reference's negative pulse in pilot D's pattern is narrower than the long channel's, so the fast peak-hold gives it up more. The same scratch script on seed 2's mismatched detector after the change (ss, range 0, polarity 1, pilot D's pattern) held the 21.88 mV reference (21.56 mV at the pins) 3.65 mV above idle, with the peak node 23.7 mV above its idle, and the long channel's pilot D of 21.9 mV 6.30 mV above idle, with the peak node 31.2 mV above it. The bench reads such a reference at its baseline's code or one step above it.
- Seed 1 at ss reads its 20 mV pilots on the fine steps (8.07 and 6.05 mV after the change), where a step of 2 mV is 25 to 33% of the reading.
- Seeds 4 and 5 at ss and seed 4 at ff read in the geometric part of the string (40 to 58 mV after the change), where a step is 4% of its tap. Their errors are a step of the reading and one of the table, plus the difference between the pilot's shape and the reference's, which the shape record measures.

## Single changes tried

Each figure is the hold above idle at ss from the same scratch script (long channel's pilot P, range 0, polarity 0, no mismatch), with one change made in a copy of the netlist.

| Change | 21.6 mV (mV) | 42.1 mV (mV) |
|---|---|---|
| None | 7.06 | 32.17 |
| NH5 24 fins, a 1:1.5 mirror that moves the peak node's idle down | 5.97 | 30.86 |
| NH5 32 fins | 3.05 | 21.91 |
| CH2 6 fF | 6.70 | 30.78 |
| Peak-hold common mode 28 mV higher (RB7 10 kohm, RB8 22 kohm) | 8.21 | 35.88 |
| Decay current halved (NH10 8 fins) | 5.85 | 30.71 |
| Decay current quartered (NH10 16 fins) | 6.65 | 32.82 |
| Bleed halved (RR1 and RR2 4 Mohm) | 7.95 | 33.72 |
| Peak-hold amplifier's tail doubled (NH3 60 fins) | 5.86 | not run |
| Follower NH6 8 fins | 7.21 | not run |
| Last stage's loads raised (RL41 4.5 kohm, RL5 9 kohm) | 10.68 | 45.71 |

A move of the peak node's idle level moves its top by as much or more, so the fast peak-hold's loss is not a static offset that a mirror ratio can remove. It needs an amplifier that reaches the plan's gain and bandwidth at the low common mode, which none of these single changes gives. The last stage's loads gave the largest rise and are the change made.

## Change

RL41 goes from 3.5 to 4.5 kohm and RL5 from 7 to 9 kohm, so the feedforward branch keeps twice the main load at half the current. The last stage then drops 0.26 V at tt and `out` sits at 0.367 V at ss instead of 0.428 V. Its pairs, tails and bias are unchanged, so the supply current and the current with en low do not change. The nominal gain from the pins to `out` at 2 GHz goes from 4.09 to 5.10 at tt and from 3.01 to 3.43 at ss. The 21.8 mV pilot at tt holds 42.66 mV above idle instead of 29.99 mV.

## Bench runs

Every run is `python -m laokeen.pkbench --corner C --quick --parallel 2` (schematic), one corner at a time on this machine with other work running beside it. The figures before the change are those of the clean-clone CI at ca9683d, whose detector is the one on main.

| Seed | Scope | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| 1 | 20 mV pilot P, polarity 0 | 5.77 | 3.85 | 9.38 | 9.38 | 8.46 | 8.46 |
| 2 | 20 mV pilot D, polarity 1 | 1.56 | 0.49 | failed | failed | 8.13 | 5.84 |
| 3 | 125 mV pilot P, polarity 1 | 6.53 | 6.93 | 9.87 | 5.87 | 6.53 | 6.93 |
| 4 | 125 mV pilot D, polarity 0 | 6.53 | 6.53 | 11.05 | 10.09 | 11.64 | 8.30 |
| 5 | 50 mV pilot P, polarity 0 | 6.35 | 4.70 | 11.35 | 6.81 | 4.04 | 9.03 |

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| error_pct | 6.53 | 6.93 | 11.35 | 10.09 | 11.64 | 9.03 |
| shape_spread_pct | 10.84 | 5.53 | 14.18 | 10.94 | 5.11 | 4.20 |
| Failed seeds | 0 | 0 | 1 | 1 | 0 | 0 |
| CPU time (s) | 1074 | 985 | 1446 | 1129 | 1358 | 1271 |

Seed 2 still fails at ss because its calibration table does not rise. Its references of 17.5 and 21.9 mV read the same 0.00 and 1.95 mV above its baseline as in the CI run, and 27.3 mV reads 5.85 mV.

The baselines after the change, in the range and polarity of each seed's scope, are +11.21, +0.04, +7.21, +8.14 and +4.47 mV at tt, +9.95, not printed (seed 2 failed), +6.30, +6.74 and +3.10 mV at ss, and +11.77, +0.52, +7.67, +8.73 and +5.06 mV at ff. The change lies ahead of the AC coupling, and the tt and ss baselines stay within 0.11 mV of those recorded in the note on the baseline fix.

## Shape and flatness

The shape record was run again on the changed detector by `python -m laokeen.pkshape --corners tt,ss,ff --folder build/pkdet_shape --parallel 2 --record doc/pkdet_shape.md`, which is `make pkdet-shape` with two runs at a time, and its figures do not depend on that number. It took 6271 CPU seconds against 2865 before, because the larger holds need more runs of their solves. The figures before the change are those of the last record.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Worst spread of pilot P (%) | 15.48 | 8.79 | 30.10 | 25.70 | 9.26 | 6.73 |
| Pilot D against the reference, codes 5 and 9 (%) | 7.66, 5.53 | 4.17, 2.80 | 19.61, 21.91 | 11.42, 17.36 | 4.73, 2.89 | 2.02, 1.75 |
| Code 3 at ss: long, short, reference (mV) | | | 7.24, 5.55, 5.98 | 11.19, 8.92, 9.52 | | |
| Chain flatness, ranges 0 to 2 (%) | 4.30, 4.12, 3.91 | 9.74, 9.57, 9.37 | 12.11, 12.76, 12.71 | 16.30, 16.92, 16.87 | 2.95, 2.56, 2.31 | 7.63, 7.25, 7.02 |

The worst spread falls at every corner (a few points rise at tt, code 7 from 6.51% to 8.79%). At ss the long channel's reading still lies above the other two, by about 2 mV at code 3 and 3.2 mV at code 9, and that difference is now a smaller part of larger readings. The flatness gets worse at every corner. The larger load puts the pole at `out` lower, the gain at 12 GHz falls further under the mean, and tt is left 0.26 points inside its limit. Doubling CS4a and CS4b to 60 fF in ac runs of a netlist copy brought the flatness back only to 8.10%, 14.75% and 6.34% in range 0 at tt, ss and ff, so it was not made.

## Supply current

Operating points of the detector alone on its own supply (schematic, no mismatch, bias cell on a separate supply).

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| Enabled (mA) | 1.2566 | 1.2565 | 1.3394 | 1.3391 |
| en low (µA) | 0.0786 | 0.0779 | 0.9727 | 0.9727 |

The operating point with en low did not converge at tt before the change, so that figure is the mean supply current from 150 to 200 ns of a transient from zero, which gives 0.0786 µA after the change as well. The same transient at ss gives 1.0033 µA before and after, against 0.9727 µA from the operating point.

## Model, logic and return loss

`make model-params` rewrote `tests/cases/model_tt.params` in 228 CPU s. Its range 0 law at tt now holds 22.18 mV for 15 mV of pilot P against 14.29 mV before, and 112.06 mV for 50 mV against 83.40 mV. `signoff sim signoff/rx.toml logic` then ran its 17 cases with 0 failures and its one listed miss (post_at_minus_limit, which ends in the level verdict's failure as before), in 32 CPU s. The detector loads the front end, so `signoff sim signoff/rx.toml rl --corner ss` was run as well, and it gave 10.04 dB, as in the CI run, because the change lies behind the chain's first stage.

## Outcome

The change is kept. pkdet_error is met at tt (6.93%) and now at ff (9.03%), and at ss the four seeds that finish read within 10.09%, but seed 2 still fails, so the row stays open at ss. The shape spread falls at every corner, and the chain flatness, already missed at ss, gets worse at every corner.

What is left is the fast peak-hold. Its amplifier rests the peak node 30 mV above `track` at ss, but a pulse lifts it only to the top of `track`, and a narrow pulse less, which is both the foot that fails seed 2 and the shape difference that sets the other ss errors. A fourth attempt would give that amplifier the plan's gain of 10 and its bandwidth at the 0.05 V common mode at ss, with the current for it taken without adding off-state leakage, because en low is at 0.97 µA against 1 µA at ss. The flatness at 12 GHz would then need the last stage's pole restored, for example by a smaller stage-4 pair at the same current.
