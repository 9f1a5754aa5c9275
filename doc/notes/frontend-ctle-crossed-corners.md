# CTLE boost at the crossed corners

With the mirrored tail bias the 8 GHz boost leaves its 6 to 7 dB window at X1 (7.01 dB), X2 (5.35 dB), X3 (4.59 dB) and X4 (8.42 dB), and the output common mode reaches 0.536 V at X3, above the 0.52 V that the threshold string's top tap allows at 0.665 V (the crossings are defined in the crossed-corners record). The tail current follows the devices and the temperature, while the degeneration and the load follow rscale, so gm·R moves by a factor of about 2.4 between X3 and X4.

## Attempt 1, a constant-gm tail

A constant-gm core alone (a 1:2 or 1:4 pair with a resistor of the same kind) moved the boost by less than 0.5 dB at any crossing, because the core's own gm·R falls from 0.70 at X4 to 0.49 at X3 as its devices move between weak and moderate inversion, and the zero and both poles scale with rscale·cscale. The attempt therefore also doubled the tails to 108 fins, set the degeneration to 500 Ω and 650 fF with a 16-fin NMOS in triode across it, added 10 fF per output, and split each load into 208 Ω to vdd and 2.2 kΩ to ground so that the common mode follows the supply. The core's first start-up inverter leaked at X4 and skewed its branches 22% apart until it was made a stack of three 1-fin PMOS devices.

The table gives both designs at the seven corners, each figure from the schematic with the whole front end as load, from scratch runs of the lane's `ctle_ac`, `pulse` and `cursors` with a corner header from `laokeen.corners.header`, and an operating point for the power.

| Figure | Limit | Design | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|---|
| Boost at 8 GHz over DC (dB) | 6 to 7 | before | 6.68 | 6.22 | 6.19 | 7.01 | 5.35 | 4.59 | 8.42 |
| | | after | 6.75 | 6.49 | 6.58 | 6.70 | 6.36 | 5.99 | 6.67 |
| DC gain (dB) | −3 to 0 | before | −0.87 | −1.60 | −0.57 | −0.98 | −1.36 | −2.51 | −0.19 |
| | | after | −1.60 | −2.37 | −1.15 | −1.82 | −2.25 | −3.14 | −0.22 |
| Output common mode, mid (V) | 0.45 to 0.55, at most 0.52 at 0.665 V | before | 0.518 | 0.507 | 0.528 | 0.514 | 0.488 | 0.536 | 0.503 |
| | | after | 0.512 | 0.459 | 0.546 | 0.499 | 0.454 | 0.458 | 0.553 |
| CTLE power (mW) | at most 2.0 | before | 1.34 | 0.96 | 1.89 | 0.92 | 1.46 | 1.06 | 1.56 |
| | | after | 1.27 | 1.15 | 1.57 | 0.93 | 1.58 | 1.56 | 1.12 |
| Bias cell power (mW) | | before | 0.107 | 0.080 | 0.146 | 0.075 | 0.119 | 0.095 | 0.116 |
| | | after | 0.119 | 0.099 | 0.157 | 0.084 | 0.143 | 0.128 | 0.120 |
| Short channel h1/h0 | at least −0.23 | before | −0.183 | −0.133 | −0.175 | −0.173 | −0.131 | −0.096 | −0.216 |
| | | after | −0.107 | −0.041 | −0.156 | −0.044 | −0.123 | −0.107 | −0.058 |

The attempt held the boost at 5.99 to 6.75 dB, but missed the boost (5.99 dB) and the DC gain (−3.14 dB) at X3 and the common mode (0.553 V) at X4. It also cut the lane's eye at ss to 118.8 mVppd and 0.726 UI (`signoff sim`, lane bench, schematic, no error in 144 bits), against 150.3 mVppd and 0.842 UI with the mirrored bias, and it under-equalised the short trace (h1/h0 of −0.04 at ss and X1). The mirrored bias was kept.

## Where the spread comes from

Two scans of the committed design locate the spread. Every figure in this section and below comes from the schematic with the whole front end as load (`benches/ctle_ac.sp`, which now instantiates `rx_afe` with the detector disabled and the threshold at code 0), run by a scratch script that is not kept and that prepends a corner header from `laokeen.corners.header` and the leaf netlists. That bench reproduces the first row of the table above at all seven corners. Each run takes 3 to 9 CPU s, and holding the slicer clocks high instead of low moves no boost by more than 0.01 dB.

Moving one corner factor at a time from tt moves the boost as follows.

| Factor | Low | High |
|---|---|---|
| rscale 0.85, 1.15 | −0.69 dB | +0.57 dB |
| cscale 0.85, 1.15 | −0.44 dB | +0.34 dB |
| Both together | −1.14 dB | +0.89 dB |
| Temperature 0, 100 °C | +0.21 dB | −0.56 dB |
| ss, ff models | −0.52 dB | +0.46 dB |
| vdd 0.665, 0.735 V | −0.16 dB | +0.13 dB |

The sums (−2.38 dB for X3 and +1.69 dB for X4) account for most of the crossings' misses, so both the degeneration's RC and the pair's gm·R must stop moving the boost. Scaling the tails from 27 to 108 fins a side at each corner shows that the boost is already near its largest over the tail current. X3 never exceeds 4.59 dB, and X4 stays above 7.59 dB wherever its DC gain is inside −3 to 0 dB, so no bias law on the present pair and degeneration can close the window.

## Attempt 2, a higher current density in the pair

The pair was made smaller to raise its current density, with the tails kept or raised to hold gm, and the degeneration and loads retuned. The zero-tap spread did not narrow in any variant.

| Pair (fins a side) | Tails (fins a side) | Load (Ω) | Degeneration | Boost over the seven corners (dB) | CTLE power at ff (mW) |
|---|---|---|---|---|---|
| 200 (committed) | 54 | 190 | 275 Ω, 330 fF | 4.59 to 8.42 | 1.89 |
| 100 | 54 | 190 | 275 Ω, 330 fF | 3.20 to 6.69 | 1.80 |
| 100 | 54 | 190 | 550 Ω, 330 fF | 5.42 to 10.10 | 1.80 |
| 60 | 54 | 190 | 550 Ω, 330 fF | 3.64 to 7.61 | 1.65 |
| 100 | 81 | 130 | 400 Ω, 330 fF | 3.84 to 8.18 | 2.53 |
| 100 | 108 | 130 | 400 Ω, 330 fF | 3.06 to 6.60 | 3.12 |
| 100 | 54 | 190 | 300 Ω, 2 pF | 4.20 to 7.80 | 1.80 |

The recorded design is the fifth row (pair of 100 fins, tails of 81 fins, 130 Ω loads, 400 Ω and 330 fF).

| Figure | Limit or budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| Boost at 8 GHz over DC (dB) | 6 to 7 | 5.75 | 5.22 | 5.60 | 5.98 | 4.61 | 3.84 | 8.18 |
| DC gain (dB) | −3 to 0 | −5.32 | −5.97 | −5.10 | −5.46 | −5.51 | −7.34 | −4.85 |
| Output common mode (V) | 0.45 to 0.55 | 0.537 | 0.530 | 0.545 | 0.530 | 0.511 | 0.558 | 0.514 |
| CTLE power (mW) | at most 2.0 | 1.76 | 1.20 | 2.53 | 1.20 | 1.85 | 1.28 | 2.18 |

It misses the boost at six corners, the DC gain at all seven and the power at ff and X4 (seven corners with the clocks low and high, 153 CPU s). A denser pair needs more gate-source voltage, and with its gate held at 0.857·vdd by the termination its tail runs out of headroom, which shows as a tail current that falls as the pair shrinks (1.34, 1.26 and 1.14 mW at tt for 200, 100 and 60 fins). The gain is lost before the spread narrows. The attempt was not kept.

## Attempt 3, a replica loop that holds gm·R

A replica half-circuit inside the cell sets the tail bias. A pair of 15-fin devices, at the main pair's current density on a 4-fin tail from vbn, takes one gate from a divider of 1.5 kΩ and 9 kΩ and the other a step δ below it, where δ is the current of a 1-fin vbn mirror through 3 kΩ. Its drains have loads of 5.13 kΩ and 9.23 kΩ (ε = 0.8). An NMOS pair with a PMOS mirror compares the two drains and drives a 16-fin PMOS that adds current into vbn, with 500 fF on its gate. The loop balances the drains when gm·δ = ε·I/(2 + ε). Because δ is a current proportional to I through a resistor of the same kind, this holds gm·R constant to first order at any inversion level. The bias cell's vbn_ctle mirror was cut from 8 to 2 fins so that the loop has room to lower the current. The main pair grew to 400 fins a side, because in the loop's first form (190 Ω loads, 250 Ω and 2 pF, δ through 3 kΩ) a 200-fin pair gave 5.38 to 7.32 dB, lowest at X3, and a 400-fin pair 6.91 to 7.58 dB. The degeneration became 225 Ω and 2 pF, a zero near 0.35 GHz, so that the 8 GHz gain sits on the shelf 1 + gm·Rs/2 and no longer depends on the RC spread. The loads became 210 Ω to vdd and 1.5 kΩ to ground, to bring the common mode into range.

| Figure | Limit or budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| Boost at 8 GHz over DC (dB) | 6 to 7 | 6.86 | 6.56 | 6.93 | 6.83 | 6.55 | 6.22 | 6.90 |
| DC gain (dB) | −3 to 0 | −0.70 | −1.01 | −0.60 | −0.68 | −1.15 | −1.10 | −0.60 |
| Output common mode (V) | 0.45 to 0.55 | 0.519 | 0.463 | 0.556 | 0.496 | 0.465 | 0.449 | 0.566 |
| CTLE power (mW) | at most 2.0 | 1.31 | 1.21 | 1.59 | 1.01 | 1.62 | 1.75 | 1.11 |
| Bias cell power (mW) | | 0.087 | 0.065 | 0.118 | 0.061 | 0.097 | 0.078 | 0.094 |

The loop holds the DC gain within 0.56 dB (2.31 dB before), and the boost meets 6 to 7 dB at all seven corners, 6.22 to 6.93 dB with the clocks low and with them high (112 CPU s for both). Only the operating point and the small signal were run, so the loop's settling and stability in a transient are unproven. The attempt was not kept, for two reasons.

The common mode now follows the tail current, which the loop moves by 1.7 times between X4 and X3 to hold gm·R, and with the supply on top it spans 0.449 to 0.566 V, out of its budget at ff, X3 and X4. Sixteen load variants in which PMOS mirrors of the tail carry about half or all of the pair current left the span at 0.11 to 0.14 V, because the mirrors' own drain voltages differ from corner to corner.

The low zero also shapes the channel worse. The front end's pulses (`laokeen.characterise.pulse` and `cursors` with the attempt's netlists, 5 corners, 414 CPU s) compare with the committed design as follows.

| Figure | Design | tt | ss | ff | X3 | X4 |
|---|---|---|---|---|---|---|
| Short channel zero-tap h1/h0 | committed | −0.181 | −0.131 | −0.174 | −0.095 | −0.210 |
| | attempt 3 | +0.086 | +0.097 | +0.044 | +0.003 | +0.279 |
| Long channel zero-tap h1/h0 | committed | 0.190 | 0.237 | 0.206 | 0.269 | 0.173 |
| | attempt 3 | 0.433 | 0.462 | 0.378 | 0.356 | 0.539 |
| Long channel eye by zero-forcing taps, peak distortion (mVppd) | committed | 165.6 | 153.0 | 145.7 | 101.8 | 200.6 |
| | attempt 3 | 89.7 | 97.2 | 102.0 | 99.6 | 68.0 |

The long channel's eye estimate falls by 30 to 46% at the nominal corners and by 66% at X4, and the short trace's first post-cursor turns positive. Raising the zero to recover the shape brings the RC spread back. With 250 Ω and 800 fF the same loop gives 6.31 to 7.28 dB (clocks low and high alike, 92 CPU s), already outside the window.

Three attempts are now recorded, and none holds the boost, the common mode and the equalisation together over the seven corners. The mirrored bias stays, and the crossings remain open. The 0.52 V bound on the common mode at 0.665 V no longer applies at X3, because the design note on the threshold reach at X3 shows that the string needs about 150 mV there.
