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

The figures below come from the clean-clone CI run of this cut (`.ci/run` at commit 4d363bb, whose `signoff run signoff/rx.toml` runs every bench named in the last column at each corner), except the two rows from make targets, which name their own runs. Every figure comes from the schematic (no block is drawn) or from the model, as its column says. The lane runs the whole transistor slice over the 14 dB channel with a PRBS7 from the bench transmitter, at the codes that `rx_ctrl` found on the model at the same corner. The model's error counts and slips are estimates that assume 1 mV rms of noise at the slicer input, 0.5 ps rms of jitter, 0.5 mV rms on each comparator decision and slicer offsets at the specification's 12 mV.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane | schematic |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 160.5 | 122.9 | 140.6 | lane | schematic |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.864 | 0.792 | 0.866 | lane | schematic |
| Model against transistors on eye height (%) | at most 20 | 3.96 | 1.59 | 1.34 | lane | model and schematic |
| Energy per bit (pJ) | at most 0.6 at tt | 0.264 | 0.200 | 0.356 | lane | schematic |
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | rl | schematic |
| Interpolator INL (°), no reversal | at most 20 at ss | 2.07 | 3.19 | 1.81 | pi | schematic |
| Data slicer offset, 3σ with the mean (mV) | at most 12 | 10.91 | 11.01 | 10.75 | offset | schematic |
| Error slicer offset, 3σ with the mean (mV) | at most 12 | 11.56 | 12.52 | 11.32 | offset | schematic |
| Detector reading error, worst seed (%) | at most 10 | 6.93 | 10.09 | 9.03 | pkdet | schematic |
| Detector seeds that failed | none | 0 of 5 | 1 of 5 | 0 of 5 | pkdet | schematic |
| Detector shapes at equal peak, worst spread (%) | 2 (budget) | 8.79 | 25.70 | 6.73 | `make pkdet-shape` | schematic |
| Reference amplitude, worst over supply (%) | ±2 (budget) | −2.30 | +3.37 | −3.67 | `make ladder-reference` | schematic |
| Trained and locked, short and long channels | yes | yes | yes | yes | model | model |
| Reset to locked, short channel (µs) | at most 20 | 12.74 | 11.01 | 12.74 | model | model |
| Reset to locked, long channel (µs) | at most 20 | 11.58 | 10.77 | 10.93 | model | model |
| Training reports failure, 24 dB channel | yes | yes | yes | yes | model | model |
| Slips at ±200 ppm, in 10^6 bits each | 0 | 0 | 0 | 0 | model | model |
| Transmitter taps found, long channel, pre and post (32nds) | | −4, −3 | −4, −6 | −3, −4 | model | model |
| Logic bench cases, failures and listed misses | 0 failures | 17 cases, 0 failures, 1 listed miss | | | logic | model |
| CTLE boost at 8 GHz over DC (dB) | 6 to 7 (budget) | 6.61 | 6.12 | 6.13 | model | schematic |
| Short channel zero-tap h1/h0 | at least −0.23 (budget) | −0.171 | −0.131 | −0.174 | model | schematic |

The detector bench's five seeds share the scope, so each reads one peak, pattern and polarity with both pulse shapes, calibrated through its own reference readings. The rectifier's and the replica's amplifiers have matched 96-fin pairs on 128-fin mirrors, so every seed's idle baseline lies inside the reading string's fine steps at every corner (design note on the baseline spread fix), and the chain's last stage is loaded by 4.5 and 9 kΩ, which raises a small pilot's hold at ss (design note on the third attempt at the reading error). The five seeds read within 6.93% at tt and 9.03% at ff. At ss seed 2 fails because its 17.5 and 21.9 mV references read 0 and 1.95 mV above its baseline, on the foot of the law, and the other four read within 10.09%. That foot is set by the fast peak-hold, which gives up about 29 mV of every pulse at ss. Each figure moves by a reading step of about 4 to 8% with small shifts of a hold. The shape record (`doc/pkdet_shape.md`) shows the rest of the error: at equal peak the three shapes spread by 8.79% at tt and 25.70% at ss, and the larger loads leave the chain flat within 9.74% at tt but 16.92% at ss.

The front end's operating point is solved once a characterisation, in a deck of the front end without the channel and its coupling capacitors, and every pulse and ac deck starts from it (design note on the front end's operating point). The lane deck gives source stepping 500 iterations a step, which the lane at tt needed once the ladder's selectors were revised (design note on the lane's operating point at tt). The committed tt params of the logic bench (`tests/cases/model_tt.params`) were regenerated on the detector with the raised last-stage loads (`make model-params`). On them the logic bench fails one case, the long channel with a 0.5 post echo, which holds the post tap at its limit and then ends in the level verdict's failure; it is printed as a listed miss and stands in `signoff/pending`. The lane compares 144 bits of 193 simulated, and the devices are noiseless in ngspice, so this proves no low error rate. With every wire load doubled the lane made no error in 144 bits at ss (122.9 mVppd, 0.791 UI, this CI run), while at ff the model failed training at that load in about 3 of 10 seeds (design note on training at ff with doubled wire load). The bench transmitter drives its points through behavioural sources behind its 50 Ω resistors and 200 fF pads, which set no breakpoints, so the lane's transient costs about 1.5 CPU s a bit (design note on the lane bench's CPU). The model trains the long channel to −4/32 and −3/32 at tt with the logic's fixed pilot D factors (37/32 and 34/32), which the calibration of each die is to replace.

The ladder's selectors were rebuilt as trees of 4:1 and 2:1 stages driven directly by the code bits, with PMOS switches alone on the threshold string, which cut the ladder from 818 to 518 transistors and the lane from 1787 to 1487. The layout is now a build product: `make check` starts `make layout` beside the unit tests as soon as the build ends, and the flow bench reuses that layout when the stamp of its inputs matches (design note on the flow's CPU). With these, 4 ps steps in the pulse, interpolator and lane decks, an operating point that skips plain Newton, detector solves that start from each corner's earlier holds, shorter comparator staircases and fewer runs a seed in the detector bench, a cheaper offset bench, the lane's transmitter without breakpoints and faster unit tests, the clean-clone CI run took 42.6 minutes and 230 CPU minutes on this eight-core machine, against 52.0 and 257 at ca9683d and 63.8 and 321 before, and ended in SIGNOFF OPEN (spec 28 of 30 items, the other two pending; faults 3 of 3 caught; 1311 unit tests passed). The plan allows 30 and 150, so `ci_cpu_total` stays open after three recorded attempts (design note on CI's CPU budget).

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
| `make layout` | `rx_ctrl` through the stock OpenROAD flow into `build/flow`, stamped with a hash of the flow's inputs that the flow bench checks before it reuses the layout (`make flow` is the same); `make flow-plot` then draws `doc/rx_ctrl_layout.png` with KLayout's Python module (`PYTHON_EXE`). |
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
