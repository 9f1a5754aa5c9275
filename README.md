# laokeen

laokeen is a 16 Gb/s NRZ backplane receiver slice for a switch line card, designed on the ASAP7 predictive FinFET kit with its low-threshold devices at 0.7 V ±5% from 0 to 100 °C. It takes the signal from the pad through a fixed CTLE to four half-rate slicers (a resistor-loaded preamplifier ahead of a StrongARM) clocked by a current-mode phase interpolator, and a transistor deserialiser delivers 8 data and 8 error bits at 2 GHz. The error slicers decide against a threshold string of the ladder, centred on the data common mode. For training, a peak detector on the CTLE output, a StrongARM comparator and the ladder's reading string digitise the pilot peaks. The logic, `rx_ctrl` in SystemVerilog, makes the final 1:2 to a 16-bit word at 1 GHz, trains the link partner's 3-tap FIR over the back-channel from the pilot readings, and then recovers the clock with a baud-rate Mueller-Muller loop. A real-number SystemVerilog model of the slice, whose parameters come from block simulations at each corner, closes the logic's loops.

```
 bench TX ─ channel ─ 100 nF ─┐
 (3-tap FIR, 50 Ω/side)       │  receiver slice (rx_lane)
      ▲        pad 200 fF ─ rx_term ─ ctle ─┬─ slicer ×4 ─ rx_deser ─ d[7:0], e[7:0], ck2g ──┐
      │                         bias ───────┤     ▲   ▲ thp, thn      ▲                       │
      │                                     └─ pkdet ─ cmp ◄─ ladder ─┘ (rd, th codes)        ▼
      │    bench I, Q (8 GHz, 50 Ω) ─ pi ─ clkbuf ─ ck, ckb ┴──────────────┘       rx_ctrl (SystemVerilog, 1 GHz)
      │                               ▲                                     data[15:0], err[15:0], registers
      │                               └─ interpolator code (q[15:0], si, sq) ◄──────────┤
      └──────────────── back-channel (100 ns): pattern and tap codes ◄──────────────────┘
```

The leaf cells are xschem schematics (`xschem/`), and the levels above them are hand-written SPICE (`spice/rx_afe.spice`, `spice/rx_clk.spice`, `spice/rx_deser.spice`, `spice/rx_lane.spice`) with one supply pin for each energy group. The logic is in `rtl/` and the model in `model/`. The datasheet (`doc/datasheet.md`) describes the cells, the logic and its registers, the model and its assumptions, the benches and the results in full.

## Results

Every figure below comes from `signoff run signoff/rx.toml` in CI on a clean clone, made by the bench named at the corner named, from the schematic (no block is drawn) or from the model, as its column says. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter, at the taps, interpolator code and threshold code that `rx_ctrl` found on the model at the same corner. The model's error counts and slips are estimates that assume 1 mV rms of noise at the slicer input, 0.5 ps rms of jitter, 0.5 mV rms on each comparator decision and slicer offsets at the specification's 12 mV.

| Figure | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane | schematic |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 179.3 | 139.6 | 154.5 | lane | schematic |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.904 | 0.814 | 0.877 | lane | schematic |
| Model against transistors on eye height (%) | at most 20 | 3.5 | 4.1 | 2.1 | lane | model and schematic |
| Energy per bit (pJ) | at most 0.6 at tt | 0.247 | 0.189 | 0.336 | lane | schematic |
| Eye height, every wire load doubled (mVppd) | at least 40 at ss (stretch) | | 141.8 | | lane | schematic |
| Eye width, every wire load doubled (UI) | at least 0.35 at ss (stretch) | | 0.819 | | lane | schematic |
| Detector reading error, every wire load doubled (%) | at most 10 at ss (stretch) | | 100 | | pkdet | schematic |
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | rl | schematic |
| Interpolator reversals over 64 codes | 0 at ss | 0 | 0 | 0 | pi | schematic |
| Interpolator INL (°) | at most 20 at ss | 2.07 | 3.19 | 1.81 | pi | schematic |
| Data slicer offset, 3σ with the mean (mV) | at most 12 | 10.91 | 11.01 | 10.75 | offset | schematic |
| Error slicer offset, 3σ with the mean (mV) | at most 12 | 11.34 | 12.83 | 10.38 | offset | schematic |
| Detector reading error (%) | at most 10 | 86.6 | 100 | no figure | pkdet | schematic |
| Trained and locked, short channel | yes | yes | yes | yes | model | model |
| Trained and locked, long channel | yes | yes | yes | yes | model | model |
| Reset to locked, short channel (µs) | at most 20 | 13.52 | 11.59 | 13.45 | model | model |
| Reset to locked, long channel (µs) | at most 20 | 11.58 | 10.94 | 11.67 | model | model |
| Training reports failure, 24 dB channel | yes | yes | yes | yes | model | model |
| Slips at +200 ppm, in 10^6 bits | 0 | 0 | 0 | 0 | model | model |
| Slips at −200 ppm, in 10^6 bits | 0 | 0 | 0 | 0 | model | model |
| Bits compared by the lane | at least 127 | 144 | 144 | 144 | lane | schematic |
| Bits run by the model at each frequency offset | at least 10^6 | 10^6 | 10^6 | 10^6 | model | model |
| Logic bench failures, of 17 cases | 0 | 0 | | | logic | model |
| Outputs unknown after reset (bits) | 0 | 0 | | | reset | RTL in Icarus |
| Worst setup slack, slow library, 5% derate (ns) | at least 0 | 0.0172 | | | flow | routed layout |
| Worst hold slack, slow library, 5% derate (ns) | at least 0 | 0.0113 | | | flow | routed layout |
| Worst setup slack, fast library, 5% derate (ns) | at least 0 | 0.1211 | | | flow | routed layout |
| Worst hold slack, fast library, 5% derate (ns) | at least 0 | 0.0172 | | | flow | routed layout |
| Routing violations | 0 | 0 | | | flow | routed layout |
| Transmitter taps found, long channel, pre and post (32nds) | | −1, −4 | −2, −7 | 0, −5 | model | model |
| Interpolator and threshold codes found, long channel | | 1, 19 | 55, 18 | 36, 14 | lane | model |
| CTLE boost at 8 GHz over DC (dB) | 6 to 7 (budget) | 6.68 | 6.22 | 6.19 | lane | schematic |
| Short channel zero-tap h1/h0 | at least −0.23 (budget) | −0.181 | −0.131 | −0.174 | model | schematic |
| Error slicer trip at threshold code 63 (mV) | at least 280 (budget) | 368.5 | 318 | 419 | `make threshold-sweep` | schematic |

With every wire load doubled at ss the lane makes no error and keeps 141.8 mVppd and 0.819 UI. The detector bench gives no figure at ff, where every seed's solve stops on a time step too small. The threshold row comes from `make threshold-sweep`, not from CI.

The lane compares 144 bits of 193 simulated at each corner, and the devices are noiseless in ngspice, so this proves no low error rate. The eye height is the largest opening with a 1/8 UI sampling aperture, which keeps the slicers' own kickback from counting as margin. The energy per bit counts the bias cell and the training path's supply with the detector disabled. The model runs 10^6 bits at each frequency offset and 10^5 bits on each channel in the logic bench, with no error.

Of the specification's rows, every one is met except two. The detector's reading error is far from its 10% at every corner, and the error slicer's offset misses 12 mV at ss (12.83 mV), each after three recorded attempts. The stretch rows eye_width_stretch, eye_height_every_corner, pi_inl_every_corner, eye_height_2x_wire and eye_width_2x_wire are met, and pkdet_error_2x_wire is not. Of the design review's cases, three stay open after three recorded attempts each: a small pilot at ss, pilots P and D at equal peaks, and the CTLE's boost at the crossed corners (`doc/crossed_corners.md`). Every open item stands in `signoff/pending` with its best figure and reason, and `make check` prints that list at the end. The release run of `signoff run signoff/rx.toml --release` is recorded in `doc/release.md`.

## Building and testing

| Command | What it does |
|---|---|
| `make lane` | Builds everything and runs the whole lane at the typical corner (`CORNER=ss` or `ff` for the others), printing each stage and its figures. This is the main job. |
| `make check` | Builds everything from source, runs `signoff run` on every configuration in `signoff/` with the unit tests beside it, and prints the open items. CI runs this through `.ci/run`, which also prints the CPU total. |
| `make pkdet-law` | The detector's law at tt, ss and ff (`doc/pkdet_law.png`), and the decode table from the tt law (`python/laokeen/pkdet_table.py`). |
| `make pkdet-sweep` | The full detector bench (every peak, pattern, polarity and pulse shape) on 50 seeds at tt and ss, recorded in `doc/pkdet_sweep.md` with the seeds that failed. |
| `make offset-sweep` | 200 slicer offset seeds at tt, recorded in `doc/offset_sweep.md`. |
| `make threshold-sweep` | The error slicer's threshold against code at tt, ss and ff (`doc/threshold_code.png`). |
| `make slow-temp` | Ring oscillator at ss and 0.665 V at 0 and 100 °C, recorded in `doc/slow_temperature.md`. |
| `make model` | Builds the model with `rx_ctrl` into `build/model/Vmodel_top` (Verilator). |
| `make model-params` | Characterises the blocks at tt and writes `tests/cases/model_tt.params`, the parameters of the logic bench. |
| `make margin-plot` | The long channel's inner opening against sampling phase at tt and ss from the transistor lane and the model (`doc/margin_long.png`, about 17 CPU minutes). |
| `make flow` | `rx_ctrl` through the stock OpenROAD flow into `build/flow`; `make flow-plot` then draws `doc/rx_ctrl_layout.png` with KLayout's Python module (`PYTHON_EXE`). |
| `make trace-plots` | The training trace and the +200 ppm interpolator code from the model (`doc/training_trace.png`, `doc/cdr_200ppm.png`). |

The project needs ngspice 45 with its OSDI support, xschem, Verilator 5.046, Icarus Verilog 13, OpenROAD-flow-scripts with the asap7 platform under `$FLOW_HOME` (OpenROAD and Yosys with `read_slang`), GNU make, Python 3.11 or later (the packages in `requirements.txt` are installed into `build/venv`), the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a clean run ends in SIGNOFF OPEN, which means that everything that failed is on the pending list.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells and the project's ASAP7 device symbols (`ladder.sch` is written by `python/laokeen/ladder_gen.py`) |
| `spice/` | Hand-written levels above the leaf cells |
| `benches/` | Block testbenches in the project's deck form |
| `rtl/` | `rx_ctrl`, one module a file (`rx_ctrl_pkg.sv` is written by `python/laokeen/rtl_tables.py`) |
| `model/` | The real-number model and the top that joins it to `rx_ctrl` |
| `flow/` | The OpenROAD flow script of `rx_ctrl`, its configuration, constraints and timing script |
| `python/laokeen/` | Channel fits, bench transmitter, the characterisation, the lane, model, logic, rl, pi, offset and pkdet benches, the detector's law and decode, and measurements |
| `tests/` | Unit tests of the measurements and generators, and of the logic in `tests/rtl/` (`tests/cases/` holds inputs that the project wrote, `tests/faults/` the planted faults) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, crossed corners, design notes and plots |
