# laokeen

laokeen is a 16 Gb/s NRZ backplane receiver slice for a switch line card, designed on the ASAP7 predictive FinFET kit with its low-threshold devices at 0.7 V ±5% from 0 to 100 °C. It takes the signal from the pad through a fixed CTLE to four half-rate slicers (a resistor-loaded preamplifier ahead of a StrongARM) clocked by a current-mode phase interpolator, and a transistor deserialiser delivers 8 data and 8 error bits at 2 GHz. The error slicers decide against a threshold string of the ladder, centred on the data common mode. For training, a peak detector on the CTLE output, a StrongARM comparator and the ladder's reading string digitise the pilot peaks. The logic that makes the final 1:2 to a 16-bit word at 1 GHz, recovers the clock with a baud-rate Mueller-Muller loop and trains the link partner's 3-tap FIR, and the real-number model, are planned and not built yet.

```
 bench TX ─ channel ─ 100 nF ─┐
 (3-tap FIR, 50 Ω/side)       │  receiver slice (rx_lane)
               pad 200 fF ─ rx_term ─ ctle ─┬─ slicer ×4 ─ rx_deser ─ d[7:0], e[7:0], ck2g
                                bias ───────┤     ▲   ▲ thp, thn      ▲
                                            └─ pkdet ─ cmp ◄─ ladder ─┘ (rd, th codes)
 bench I, Q (8 GHz, 50 Ω) ─ pi ─ clkbuf ─ ck, ckb ┴──────────────┘
                            ▲
                            └─ interpolator code (q[15:0], si, sq)
```

The leaf cells are xschem schematics (`xschem/`), and the levels above them are hand-written SPICE (`spice/rx_afe.spice`, `spice/rx_clk.spice`, `spice/rx_deser.spice`, `spice/rx_lane.spice`) with one supply pin for each energy group. The datasheet (`doc/datasheet.md`) describes the cells, the benches and the results in full.

## Results

Every figure below comes from the schematic (no block is drawn) and was made by the bench named, at the corner named. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter. Its taps come from zero-forcing on the simulated front-end pulse, its interpolator code from a sweep of the transistor clock path against the predicted eye centre, and its error threshold code from the equalised pulse's +1 level, because the training logic and the model are not built yet.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 167.2 | 150.3 | 146.0 | lane |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.870 | 0.842 | 0.871 | lane |
| Energy per bit (pJ) | at most 0.6 at tt | 0.246 | 0.189 | 0.337 | lane |
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | rl |
| Interpolator reversals over 64 codes | 0 at ss | 0 | 0 | 0 | pi |
| Interpolator INL (°) | at most 20 at ss | 2.07 | 3.19 | 1.81 | pi |
| Data slicer offset, 3σ with the mean (mV) | at most 12 | 10.91 | 11.01 | 10.75 | offset |
| Error slicer offset, 3σ with the mean (mV) | at most 12 | 11.34 | 12.82 | 10.38 | offset |
| Detector reading error (%) | at most 10 | 31.1 | no figure | no figure | pkdet |
| CTLE boost at 8 GHz over DC (dB) | 6 to 7 (budget) | 6.68 | 6.22 | 6.19 | lane |
| Short channel zero-tap h1/h0 | at least −0.23 (budget) | −0.182 | −0.134 | −0.175 | lane |
| Error slicer trip at threshold code 63 (mV) | at least 280 (budget) | 368.5 | 318 | 419 | `make threshold-sweep` |
| Transmitter taps, pre and post (32nds) | | −2, −5 | −2, −6 | −2, −5 | lane |
| Interpolator code, threshold code | | 1, 17 | 24, 18 | 37, 13 | lane |
| Bench CPU time of the lane (s) | | 767 | 694 | 758 | lane |

Each bench figure comes from `signoff run signoff/rx.toml` in CI on a clean clone, except the threshold row, which comes from `make threshold-sweep`. That CI run took 113 CPU minutes in all. The detector bench gives no figure at ss, where two seeds read a zero reference and the others up to 326%, or at ff, where every seed's solve stops on a time step too small. With every wire load doubled at ss the lane makes no error and keeps 150.5 mVppd and 0.842 UI.

The lane compares 144 bits of 193 simulated at each corner, and the devices are noiseless in ngspice, so this proves no low error rate. The eye height is the largest opening with a 1/8 UI sampling aperture, which keeps the slicers' own kickback from counting as margin. The energy per bit counts the bias cell and the training path's supply with the detector disabled.

Of the specification's rows, these are met on the schematic: lane_prbs_tt, lane_bits_tt, lane_prbs, lane_bits, eye_height, eye_width, energy, return_loss, slicer_offset_data, pi_monotonic and pi_inl, with the stretch rows eye_width_stretch, eye_height_every_corner, pi_inl_every_corner, eye_height_2x_wire and eye_width_2x_wire. The detector's reading error is far from its 10% and the error slicer's offset misses 12 mV at ss (12.82 mV), each after three recorded attempts, and every row whose logic or model is not built yet is open. Four crossings of the corners that the specification's ranges allow were run once outside CI (`doc/crossed_corners.md`). The CTLE's boost leaves its budget at all four, and the threshold string falls short at one. A row of the specification that is not met yet, and every cell, block, fault and review case not built or not met yet, stands in `signoff/pending` with its reason. `make check` prints that list at the end.

## Building and testing

| Command | What it does |
|---|---|
| `make lane` | Builds everything and runs the whole lane at the typical corner (`CORNER=ss` or `ff` for the others), printing each stage and its figures. This is the main job. |
| `make check` | Builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints the open items. CI runs this through `.ci/run`, which also prints the CPU total. |
| `make pkdet-law` | The detector's law at tt, ss and ff (`doc/pkdet_law.png`), and the decode table from the tt law (`python/laokeen/pkdet_table.py`). |
| `make pkdet-sweep` | The full detector bench over 50 seeds at tt, recorded in `doc/pkdet_sweep.md`. |
| `make offset-sweep` | 200 slicer offset seeds at tt, recorded in `doc/offset_sweep.md`. |
| `make threshold-sweep` | The error slicer's threshold against code at tt, ss and ff (`doc/threshold_code.png`). |
| `make slow-temp` | Ring oscillator at ss and 0.665 V at 0 and 100 °C, recorded in `doc/slow_temperature.md`. |

The project needs ngspice 45 with its OSDI support, xschem, GNU make, Python 3.11 or later (the packages in `requirements.txt` are installed into `build/venv`), the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a clean run ends in SIGNOFF OPEN, which means that everything that failed is on the pending list.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells and the project's ASAP7 device symbols (`ladder.sch` is written by `python/laokeen/ladder_gen.py`) |
| `spice/` | Hand-written levels above the leaf cells |
| `benches/` | Block testbenches in the project's deck form |
| `python/laokeen/` | Channel fits, bench transmitter, the lane, rl, pi, offset and pkdet benches, the detector's law and decode, and measurements |
| `tests/` | Unit tests of the measurements and generators (`tests/cases/` holds inputs that the project wrote, `tests/faults/` the planted faults) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, crossed corners, design notes and plots |
