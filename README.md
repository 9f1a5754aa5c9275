# laokeen

laokeen is a 16 Gb/s NRZ backplane receiver slice for a switch line card, designed on the ASAP7 predictive FinFET kit with its low-threshold devices at 0.7 V ±5% from 0 to 100 °C. It takes the signal from the pad through a fixed CTLE to four half-rate slicers (a resistor-loaded preamplifier ahead of a StrongARM) clocked by a current-mode phase interpolator, and a transistor deserialiser delivers 8 data and 8 error bits at 2 GHz. The error slicers decide against a threshold string of the ladder, centred on the data common mode. For training, a peak detector on the CTLE output, a StrongARM comparator and the ladder's reading string digitise the pilot peaks, and the ladder's reference string gives the detector a known pulse in both pilot patterns. The logic, `rx_ctrl` in SystemVerilog, makes the final 1:2 to a 16-bit word at 1 GHz, trains the link partner's 3-tap FIR over the back-channel from the pilot readings, and then recovers the clock with a baud-rate Mueller-Muller loop. A real-number SystemVerilog model of the slice, whose parameters come from block simulations at each corner, closes the logic's loops.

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

This cut revises the training path: a detector whose chain is AC-coupled and flat to 12 GHz, with a fast peak-hold ahead of its slow rectifier, a reference string in the ladder that gives the detector a known pulse in both pilot patterns, a decode through each die's own calibration tables (`python/laokeen/decode.py`), and a detector bench on the channels' real pulse shapes. The logic still decodes with the tt law and fixed pilot D factors, and its calibration of each die is not built yet.

The figures below come from the runs named in the last column, made on this cut before its CI run: `signoff sim signoff/rx.toml BENCH --corner C` for the lane, rl, pi and offset benches, `python -m laokeen.modelbench --corner C` for the model rows, and `python -m laokeen.logicbench` for the logic. A dash marks a figure that was not run on this cut, and `signoff run` in CI runs every one of them. Every figure comes from the schematic (no block is drawn) or from the model, as its column says. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter, at the codes that `rx_ctrl` found on the model at the same corner. The model's error counts and slips are estimates that assume 1 mV rms of noise at the slicer input, 0.5 ps rms of jitter, 0.5 mV rms on each comparator decision and slicer offsets at the specification's 12 mV.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane | schematic |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 116.9 | 147.9 | 119.7 | lane | schematic |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.805 | 0.842 | 0.833 | lane | schematic |
| Model against transistors on eye height (%) | at most 20 | 0.97 | 5.32 | 0.75 | lane | model and schematic |
| Energy per bit (pJ) | at most 0.6 at tt | 0.261 | 0.199 | 0.355 | lane | schematic |
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | — | rl | schematic |
| Interpolator INL (°), no reversal | at most 20 at ss | — | 3.19 | — | pi | schematic |
| Data slicer offset, 3σ with the mean (mV) | at most 12 | 10.91 | — | — | offset | schematic |
| Error slicer offset, 3σ with the mean (mV) | at most 12 | 11.34 | — | — | offset | schematic |
| Detector reading error (%) | at most 10 | no figure | no figure | no figure | pkdet | schematic |
| Detector shapes at equal peak, worst spread (%) | 2 (budget) | 9.6 | 33.1 | 10.5 | `make pkdet-shape` | schematic |
| Reference amplitude, worst over supply (%) | ±2 (budget) | −2.30 | +3.35 | −3.68 | `make ladder-reference` | schematic |
| Trained and locked, short and long channels | yes | yes | yes | yes | model | model |
| Reset to locked, short channel (µs) | at most 20 | 11.68 | 12.55 | 11.85 | model | model |
| Reset to locked, long channel (µs) | at most 20 | 10.91 | 9.99 | 11.68 | model | model |
| Training reports failure, 24 dB channel | yes | yes | yes | yes | model | model |
| Slips at ±200 ppm, in 10^6 bits each | 0 | 0 | 0 | 0 | model | model |
| Transmitter taps found, long channel, pre and post (32nds) | | −3, −6 | −2, −6 | −4, −7 | model | model |
| CTLE boost at 8 GHz over DC (dB) | 6 to 7 (budget) | 6.61 | 6.12 | 6.13 | lane | schematic |
| Short channel zero-tap h1/h0 | at least −0.23 (budget) | — | −0.125 | −0.170 | model | schematic |

The detector reading error has no figure yet. A seed of the five that CI runs costs 10 to 14 CPU minutes on the revised detector, so a whole corner takes about an hour of CPU, and no run of all five seeds finished before this cut. Seed 1 alone (20 mV pilot P, positive polarity) read the long channel's pilot 9.4% high and the short trace's 4.3% low at tt, and 9.4% high and 1.8% low at ss. The shape record (`doc/pkdet_shape.md`) shows why: at equal peak the short trace reads about 3 mV below the long channel at tt, and at ss the hold rises only 5 to 28 mV for pilots of 22 to 43 mV. The logic bench runs on the committed tt params (`tests/cases/model_tt.params`), which were characterised from the first detector. A characterisation on the revised detector at tt hit the front end's operating-point fallback, read the long channel's pulse at 91.5 mV instead of 128.5 mV and failed ten of the seventeen cases, so it was not committed (design note on the front end's operating point). The lane compares 144 bits of 193 simulated, and the devices are noiseless in ngspice, so this proves no low error rate. The lane at tt, run after the detector's runs were last changed, trained the long channel to −4/32 and −6/32, one step more pre-cursor than the model bench found before that change, and its eye read 116.9 mVppd against 135.1 mVppd. With every wire load doubled the lane made no error in 144 bits at ss (147.4 mVppd, 0.842 UI) and at tt (136.0 mVppd, 0.827 UI), while at ff the model did not train at that load (design note on training at ff with doubled wire load). The model at tt trains the long channel to −3/32 and −6/32 against −2/32 and −5/32 by zero forcing, because the logic's fixed pilot D factors (37/32 and 34/32) undercorrect the revised detector's pilot D, which reads like pilot P at 0.75 to 0.81 of its peak with the long channel's pulse.

Every open item stands in `signoff/pending` with its best figure and reason, and `make check` prints that list at the end. They are the detector's reading error, its shape sensitivity, flatness and settling, the reference amplitude, the error slicer's offset at ss, the small pilot and pilot P against pilot D, the CTLE boost at the crossed corners, the logic's calibration of each die and its other review cases, the model's die layer, and CI's CPU total. The release run of the previous cut is recorded in `doc/release.md`.

## Building and testing

| Command | What it does |
|---|---|
| `make lane` | Builds everything and runs the whole lane at the typical corner (`CORNER=ss` or `ff` for the others), printing each stage and its figures. This is the main job. |
| `make check` | Builds everything from source, runs `signoff run` on every configuration in `signoff/` with the unit tests beside it, and prints the open items. CI runs this through `.ci/run`, which also prints the CPU total. |
| `make pkdet-law` | The detector's law at tt, ss and ff (`doc/pkdet_law.png`), and the logic's decode table from the tt law (`python/laokeen/pkdet_table.py`). |
| `make pkdet-shape` | The detector's readings of the long channel's and the short trace's pilots and of the reference at equal peak, and its chain's flatness, at tt, ss and ff (`doc/pkdet_shape.md`, about 2 CPU hours). |
| `make ladder-reference` | The ladder's reference amplitudes over corners and supply, with the droop during the detector's pulses (`doc/ladder_reference.md`). |
| `make pkdet-sweep` | The whole scope of the detector bench on 50 seeds at tt and ss, recorded in `doc/pkdet_sweep.md` (not yet run on the revised detector, whose record there is still the first detector's). |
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
