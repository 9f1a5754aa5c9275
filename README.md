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

The figures below come from the runs named in the last column, made on this cut before its CI run: `signoff sim signoff/rx.toml BENCH --corner C` for the lane, rl, pi, offset and model benches, `python -m laokeen.modelbench --corner C` for the model rows at ss and ff, `python -m laokeen.pkbench --quick --corner C --parallel 2` for the detector, and `signoff sim signoff/rx.toml logic` for the logic. Every figure comes from the schematic (no block is drawn) or from the model, as its column says. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter, at the codes that `rx_ctrl` found on the model at the same corner. The model's error counts and slips are estimates that assume 1 mV rms of noise at the slicer input, 0.5 ps rms of jitter, 0.5 mV rms on each comparator decision and slicer offsets at the specification's 12 mV.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane | schematic |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 116.9 | 147.9 | 119.7 | lane | schematic |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.805 | 0.842 | 0.833 | lane | schematic |
| Model against transistors on eye height (%) | at most 20 | 0.97 | 5.32 | 0.75 | lane | model and schematic |
| Energy per bit (pJ) | at most 0.6 at tt | 0.261 | 0.199 | 0.355 | lane | schematic |
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | rl | schematic |
| Interpolator INL (°), no reversal | at most 20 at ss | 2.07 | 3.19 | 1.81 | pi | schematic |
| Data slicer offset, 3σ with the mean (mV) | at most 12 | 10.91 | 11.01 | 10.75 | offset | schematic |
| Error slicer offset, 3σ with the mean (mV) | at most 12 | 11.34 | 12.83 | 10.38 | offset | schematic |
| Detector reading error, seeds 1, 3 and 4 (%) | at most 10 | 8.69 | 10.09 | 8.69 | pkdet in CI | schematic |
| Detector seeds whose baseline lies below the reading string | none | 2 of 5 | 2 of 5 | 2 of 5 | pkdet | schematic |
| Detector shapes at equal peak, worst spread (%) | 2 (budget) | 9.6 | 33.1 | 10.5 | `make pkdet-shape` | schematic |
| Reference amplitude, worst over supply (%) | ±2 (budget) | −2.30 | +3.35 | −3.68 | `make ladder-reference` | schematic |
| Trained and locked, short and long channels | yes | yes | yes | yes | model | model |
| Reset to locked, short channel (µs) | at most 20 | 11.73 | 11.20 | 12.39 | model | model |
| Reset to locked, long channel (µs) | at most 20 | 11.58 | 10.54 | 11.68 | model | model |
| Training reports failure, 24 dB channel | yes | yes | yes | yes | model | model |
| Slips at ±200 ppm, in 10^6 bits each | 0 | 0 | 0 | 0 | model | model |
| Transmitter taps found, long channel, pre and post (32nds) | | −4, −6 | −4, −4 | −4, −5 | model | model |
| Logic bench cases, failures and listed misses | 0 failures | 17 cases, 0 failures, 1 listed miss | | | logic | model |
| CTLE boost at 8 GHz over DC (dB) | 6 to 7 (budget) | 6.61 | 6.12 | 6.13 | model | schematic |
| Short channel zero-tap h1/h0 | at least −0.23 (budget) | −0.183 | −0.125 | −0.170 | model | schematic |

The detector bench's five seeds share the scope, so each reads one peak, pattern and polarity with both pulse shapes, calibrated through its own reference readings. Seeds 2 and 5 fail at every corner before they read a pilot, because their idle baselines lie below the reading string's bottom tap: at tt seed 2's baseline is −36.3 mV and seed 5's −16.3 mV with its comparator's offset, against the string's −16 mV, since the detector's replica hold (holdn) spreads from 107 to 137 mV over the five seeds while the follower's gate stays near 118 mV (design note on the detector's baseline spread). The figure above is therefore the worst of seeds 1, 3 and 4, from the clean-clone CI run of this cut (`.ci/run` at commit c0e19e5). A solve may end anywhere within its accepted 2 mV bracket, so seed 4 at tt read 4.53% there and 8.69% in CI. With every wire load doubled at ss, three seeds failed and the other two read 20.8% and 41.5% off in CI. That CI run gave the same lane and model figures as the table to the digits shown, ended in SIGNOFF OPEN with every planted fault caught, and took 63.8 minutes and 321 CPU minutes on this eight-core machine. The shape record (`doc/pkdet_shape.md`) shows the rest of the error: at equal peak the short trace reads about 3 mV below the long channel at tt, and at ss the hold rises only 5 to 28 mV for pilots of 22 to 43 mV.

The front end's operating point is solved once a characterisation, in a deck of the front end without the channel and its coupling capacitors, and every pulse and ac deck starts from it, because with the channel in the deck source stepping missed the pads' divider in some decks and the transient fallback cannot charge 100 nF (design note on the front end's operating point). The committed tt params of the logic bench (`tests/cases/model_tt.params`) were regenerated on the revised cells with it (`make model-params`). On them the logic bench fails one case, the long channel with a 0.5 post echo, which holds the post tap at its limit and then ends in the level verdict's failure; it is printed as a listed miss and stands in `signoff/pending`. The lane compares 144 bits of 193 simulated, and the devices are noiseless in ngspice, so this proves no low error rate. With every wire load doubled the lane made no error in 144 bits at ss (147.4 mVppd, 0.842 UI) and at tt (136.0 mVppd, 0.827 UI), while at ff the model failed training at that load in about 3 of 10 seeds (design note on training at ff with doubled wire load). The model trains the long channel to −4/32 and −6/32 at tt against −2/32 and −5/32 by zero forcing, because the logic's fixed pilot D factors (37/32 and 34/32) undercorrect the revised detector's pilot D, which reads like pilot P at 0.75 to 0.81 of its peak with the long channel's pulse.

Every open item stands in `signoff/pending` with its best figure and reason, and `make check` prints that list at the end. They are the detector's reading error, its shape sensitivity, flatness and settling, the reference amplitude, the error slicer's offset at ss, the small pilot and pilot P against pilot D, the CTLE boost at the crossed corners, the logic's calibration of each die and its other review cases, the logic bench's listed miss, the model's die layer, training at ff with doubled wire load, and CI's CPU total. The release run of the previous cut is recorded in `doc/release.md`.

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
