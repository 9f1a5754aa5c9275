# Release run

`signoff run signoff/rx.toml --release` was run once on 2026-12-20, on the commit that added the flow of `rx_ctrl` (the working tree of that commit, with the netlists and the model built by `make all`), on eight cores while a CI run shared them for its first 40 minutes. Under `--release` an open item fails, so the run cannot end in SIGNOFF PASS while `signoff/pending` holds rows. This file records what it had printed when it was written.

## Checks

| Check | Result |
|---|---|
| lock | passed, 2 of 2 items |
| spec | failed, 28 of 30 rows met, in 2651 s |
| faults | fault_circuit, fault_logic and fault_circuit_model caught; fault_layout still running when this record was written (below) |
| goals, rebuilt | nothing to judge (no goal with a bound, no rebuilt view) |
| logic, liberty, arcs, reference | nothing to judge (no Liberty: the slice is judged by its rows and the model) |

The two rows that failed are the two that `signoff/pending` holds after three recorded attempts each. pkdet_error gave 86.6% at tt and 100% at ss, and at ff every seed's solve stopped on a time step too small, so that corner gave no value. slicer_offset_error gave 12.825 mV at ss against 12 mV. The stretch row pkdet_error_2x_wire gave 100% and gates nothing.

Each fault ran its row alone in a patched copy. fault_circuit failed slicer_offset_data (15.98 mV at ss against 12 mV), fault_logic failed logic_failures (7 checks), and fault_circuit_model failed trained_long (0 at every corner), so all three were caught. fault_layout, which runs only under `--release`, reruns the whole flow with its slip and was still in detailed routing 80 minutes after the run began, when this record was written, so the run had not printed its faults check or its verdict line. The same patch had been run once before through the flow bench on a copy of the project, on three cores, which gave −1.135 ns of setup slack at the slow corner and −0.132 ns at the fast one, with hold and routing clean. That copy held an eye monitor in `rx_ctrl` that is not part of this release (design note on the eye monitor's timing), and the slip alone took the floorplan of the released RTL to −1.2 ns at the slow corner (design note on setup at the slow corner).

The verdict line had not been printed when this record was written. With pkdet_error and slicer_offset_error open, a release run cannot end in SIGNOFF PASS.

## Rows

Every figure comes from the run above: the lane, rl, pi, offset and pkdet benches from the schematic, the training and clock-recovery rows from the model with its assumed noise and jitter, the reset row from the RTL in Icarus, and the flow rows from the routed layout of `rx_ctrl` with the flow's extracted parasitics. The table is signoff's own (`build/signoff` table of the run), whose status column says "schematic" for the model's rows too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, transistors (schematic), typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared, long channel, transistors (schematic), typical | at least 127 | 144 | bits | tt | 144 | 144 | met on the schematic |
| PRBS7 bit errors, long channel, transistors (schematic), every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared, long channel, transistors (schematic), every corner | at least 127 | 144 | bits | tt | 144 | 144 | met on the schematic |
| Trained eye height at the slicer input, long channel, transistors (schematic) | at least 40 | 139.6 | mVppd | ss | 139.6 | 139.6 | met on the schematic |
| Trained eye width at the slicer input, long channel, transistors (schematic) | at least 0.35 | 0.81446 | UI | ss | 0.81446 | 0.81446 | met on the schematic |
| Trained eye width, long channel, every corner (stretch) | at least 0.45 | 0.81446 | UI | ss | 0.81446 | 0.90386 | met on the schematic (stretch) |
| Trained eye height, long channel, every corner (stretch) | at least 40 | 139.6 | mVppd | ss | 139.6 | 179.29 | met on the schematic (stretch) |
| Model against transistors on eye height, long channel, same codes | at most 20 | 4.1154 | % | ss | 2.1386 | 4.1154 | met on the schematic |
| Energy per bit: CTLE, detector, slicers, interpolator, clock buffers, deserialiser (schematic) | at most 0.6 | 0.24663 | pJ/bit | tt | 0.24663 | 0.24663 | met on the schematic |
| Differential return loss, 0.1 to 8 GHz, with the 200 fF pad (schematic) | at least 8 | 10.036 | dB | ss | 10.036 | 13.141 | met on the schematic |
| Peak-detector reading error after baseline subtraction, 40 to 250 mVppd, with mismatch (schematic) | at most 10 |  | % |  |  |  | not measured |
| Data slicer input-referred offset, 3 sigma, untrimmed (schematic) | at most 12 | 11.014 | mV | ss | 10.746 | 11.014 | met on the schematic |
| Error slicer input-referred offset about its ladder threshold, 3 sigma, untrimmed (schematic) | at most 12 | 12.825 | mV | ss | 10.382 | 12.825 | missed on the schematic |
| Interpolator steps that do not advance the phase (schematic) | at most 0 | 0 | steps | ss | 0 | 0 | met on the schematic |
| Interpolator INL over 64 codes (schematic) | at most 20 | 3.1919 | deg | ss | 3.1919 | 3.1919 | met on the schematic |
| Interpolator INL, every corner (stretch) | at most 20 | 3.1919 | deg | ss | 1.8055 | 3.1919 | met on the schematic (stretch) |
| Training and lock reached on the short channel (model) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Training and lock reached on the long channel (model) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Reset to trained and locked, short channel (model) | at most 20 | 13.52 | us | tt | 11.592 | 13.52 | met on the schematic |
| Reset to trained and locked, long channel (model) | at most 20 | 11.668 | us | ff | 10.941 | 11.668 | met on the schematic |
| Training reports failure on the 24 dB channel (model) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| CDR slips at +200 ppm (model) | at most 0 | 0 | slips | tt | 0 | 0 | met on the schematic |
| CDR slips at -200 ppm (model) | at most 0 | 0 | slips | tt | 0 | 0 | met on the schematic |
| Bits simulated in each frequency-offset run (model) | at least 1000000 | 1e+06 | bits | tt | 1e+06 | 1e+06 | met on the schematic |
| Self-checking logic bench failures, loops closed around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Logic bench cases run: short, long, 24 dB failure, frequency offset | at least 4 | 17 | cases | tt | 17 | 17 | met |
| Outputs unknown after reset (Icarus) | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate, routed logic | at least 0 | 0.0172 | ns | tt | 0.0172 | 0.0172 | met |
| Worst hold slack, slow corner, 5% derate, routed logic | at least 0 | 0.0113 | ns | tt | 0.0113 | 0.0113 | met |
| Worst setup slack, fast corner, 5% derate, routed logic | at least 0 | 0.1211 | ns | tt | 0.1211 | 0.1211 | met |
| Worst hold slack, fast corner, 5% derate, routed logic | at least 0 | 0.0172 | ns | tt | 0.0172 | 0.0172 | met |
| Routing violations after detailed route, logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Trained eye height with every wire load doubled, long channel, slow corner | at least 40 | 141.84 | mVppd | ss cwire=3e-16 | 141.84 | 141.84 | met on the schematic (stretch) |
| Trained eye width with every wire load doubled, long channel, slow corner | at least 0.35 | 0.81885 | UI | ss cwire=3e-16 | 0.81885 | 0.81885 | met on the schematic (stretch) |
| Peak-detector reading error with every wire load doubled, slow corner | at most 10 | 100 | % | ss cwire=3e-16 | 100 | 100 | missed on the schematic (stretch) |
