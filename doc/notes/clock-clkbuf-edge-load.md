# Clock edges at ss with the real clock load

The clock buffer looked slow at ss (ck rising in 19.6 ps, 20 to 80%) because the clock-buffer bench loaded ck and ckb with a lumped 15 fF each, which cscale makes 17.3 fF at ss. The lane loads them with two slicers each, the two retiming latches, the first divider and the detector's reference gates, and that load is much lighter. At ss the lumped bench drew 0.199 mW from the buffer's supply, against 0.150 mW with the real cells and 0.151 mW in the lane's own supply figures. The buffer was not resized.

`benches/clkbuf_load.sp` now carries those cells in place of the lumped capacitors. The front end (`rx_afe`) sits on an idle line as trained, so its four slicers and the detector's gates load ck and ckb, and its bias cell feeds the interpolator. The bench measures both ck and ckb. Each run prepends a corner header from `laokeen.corners.header`, the leaf netlists of the build and `rx_afe` to the bench, with a scratch script that is not kept. Every figure below comes from the schematic at interpolator code 0.

| Figure | Budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| ck rise, 20 to 80% (ps) | at most 15 | 9.16 | 12.68 | 7.61 | 10.30 | 9.55 | 12.66 | 7.67 |
| ck fall, 80 to 20% (ps) | at most 15 | 7.79 | 10.09 | 6.70 | 8.66 | 8.01 | 10.43 | 6.74 |
| ckb rise (ps) | at most 15 | 8.76 | 12.18 | 7.31 | 9.84 | 9.12 | 12.35 | 7.36 |
| ckb fall (ps) | at most 15 | 7.48 | 9.74 | 6.42 | 8.33 | 7.67 | 10.02 | 6.45 |
| ck duty (%) | 48 to 52 | 48.93 | 48.69 | 49.22 | 48.83 | 49.00 | 48.80 | 49.26 |
| ckb duty (%) | 48 to 52 | 49.04 | 48.78 | 49.26 | 48.93 | 49.12 | 48.81 | 49.31 |
| Clock buffer power (mW) | at most 2.0 | 0.180 | 0.150 | 0.230 | 0.141 | 0.190 | 0.154 | 0.229 |
| CPU (s) | | 307 | 216 | 266 | 215 | 297 | 213 | 263 |

The crossings are those of the crossed-corners record. At code 8, where the interpolator's swing is smallest, ck rises in 12.56 ps at ss and 12.66 ps at X3 (157 and 166 CPU s). An earlier form of the bench, with the slicers on a fixed 190 Ω source and the detector on its own, gave the same edges within 0.1 ps. The old bench with its lumped 15 fF gives 19.62 ps at ss and 11.86 ps at tt with the same netlists, which reproduces the figure of the crossed-corners record.

The lane itself was checked at tt and ss. Its deck (`laokeen.lane.lane_deck`) at the codes that the committed results list for each corner (tt: −1, −4, interpolator 1, threshold 19; ss: −2, −7, 55, 18) was run for 4 ns with ck and ckb measured inside `rx_lane`. Over three periods after 3 ns, ck rises in 12.63 to 12.70 ps and falls in 10.29 ps at ss, ckb rises in 12.13 to 12.18 ps, and ck is high for 48.7% of the period. At tt ck rises in 9.18 to 9.26 ps and is high for 49.1%. The runs took 359 and 384 CPU s.

The slowest edge anywhere is 12.7 ps, at ss and X3, so the 15 ps budget holds with 2.3 ps to spare, and the duty error stays under 1.4%. Any wire resistance on the clock net is outside this margin, because nothing is drawn.
