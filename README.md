# laokeen

laokeen is a 16 Gb/s NRZ backplane receiver slice for a switch line card, designed on the ASAP7 predictive FinFET kit with its low-threshold devices at 0.7 V ±5% from 0 to 100 °C. It takes the signal from the pad through a fixed CTLE to four half-rate StrongARM slicers clocked by a current-mode phase interpolator, and a transistor deserialiser delivers 8 data and 8 error bits at 2 GHz. The logic that makes the final 1:2 to a 16-bit word at 1 GHz, recovers the clock with a baud-rate Mueller-Muller loop and trains the link partner's 3-tap FIR by pilot signalling is planned and not built yet.

```
 bench TX ─ channel ─ 100 nF ─┐
 (3-tap FIR, 50 Ω/side)       │  receiver slice (rx_lane)
               pad 200 fF ─ rx_term ─ ctle ─┬─ slicer ×4 ─ rx_deser ─ d[7:0], e[7:0], ck2g
                                bias ───────┘     ▲            ▲
 bench I, Q (8 GHz, 50 Ω) ─ pi ─ clkbuf ─ ck, ckb ┴────────────┘
                            ▲
                            └─ interpolator code (q[15:0], si, sq)
```

The leaf cells are xschem schematics (`xschem/`), and the levels above them are hand-written SPICE (`spice/rx_afe.spice`, `spice/rx_clk.spice`, `spice/rx_deser.spice`, `spice/rx_lane.spice`) with one supply pin for each energy group. The datasheet (`doc/datasheet.md`) describes the cells, the lane bench and the results in full.

## Results

Every figure below comes from the schematic (no block is drawn) and was made by the `lane` bench of `signoff run signoff/rx.toml` at the corner named. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter. Its taps come from zero-forcing on the simulated front-end pulse, and its interpolator code from a sweep of the transistor clock path against the predicted eye centre, because the training logic and the model are not built yet.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 264 | 0 of 264 | 0 of 264 |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 148.8 | 140.7 | 129.6 |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.869 | 0.844 | 0.869 |
| Energy per bit (pJ) | at most 0.6 at tt | 0.177 | 0.130 | 0.244 |
| CTLE boost at 8 GHz over DC, slicers as load (dB) | 6 to 7 | 6.89 | 6.37 | 6.46 |
| CTLE DC gain (dB) | −3 to 0 | −0.87 | −1.60 | −0.57 |
| Short channel zero-tap h1/h0 | at least −0.23 | −0.191 | −0.138 | −0.190 |
| Transmitter taps, pre and post (32nds) | | −2, −5 | −2, −6 | −2, −5 |
| Interpolator code | | 35 | 30 | 6 |
| Bench CPU time per simulated bit (s) | about 1.5 at tt | 1.47 | 1.41 | 1.44 |

The bit comparison covers 264 bits (two PRBS7 periods and ten bits more) of 313 simulated at each corner, and the devices are noiseless in ngspice, so this proves no low error rate. The eye height is the largest opening with a 1/8 UI sampling aperture, which keeps the slicers' own kickback from counting as margin. The energy per bit counts the bias cell as well (0.107 mW at tt). The detector is not built, so it adds nothing yet. At ss with every wire load doubled (cwire = 0.3 fF) the lane still makes no error in 264 bits, with 143.4 mVppd and 0.844 UI.

Of the specification's rows, `signoff run` finds these met on the schematic: lane_prbs_tt, lane_bits_tt, lane_prbs, lane_bits, eye_height, eye_width and energy, with the stretch rows eye_width_stretch, eye_height_every_corner, eye_height_2x_wire and eye_width_2x_wire. Every other row is open because its block, bench or model is not built yet. A scratch 20-seed mismatch run of the slicer at tt estimates its offset at 12.6 mV at 3 sigma, above the specification's 12 mV, so the offset rows are expected to need work once their bench exists (see the datasheet).

A row of the specification that is not met yet, and every cell, block and fault not built yet, stands in `signoff/pending` with its reason. `make check` prints that list at the end.

## Building and testing

| Command | What it does |
|---|---|
| `make lane` | Builds everything and runs the whole lane at the typical corner (`CORNER=ss` or `ff` for the others), printing its figures. This is the main job. |
| `make check` | Builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints the open items. CI runs this through `.ci/run`. |
| `make slow-temp` | Ring oscillator at ss and 0.665 V at 0 and 100 °C, recorded in `doc/slow_temperature.md`. |

The project needs ngspice 45 with its OSDI support, xschem, GNU make, Python 3.11 or later (the packages in `requirements.txt` are installed into `build/venv`), the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a clean run ends in SIGNOFF OPEN, which means that everything that failed is on the pending list.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells and the project's ASAP7 device symbols |
| `spice/` | Hand-written levels above the leaf cells |
| `benches/` | Block testbenches in the project's deck form |
| `python/laokeen/` | Channel fits, bench transmitter, lane bench, interpolator sweep and measurements |
| `tests/` | Unit tests of the measurements and generators (`tests/cases/` holds inputs that the project wrote) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots |
