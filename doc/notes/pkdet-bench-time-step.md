# Wider time steps in the detector bench

The bench's decks with running clocks keep a largest step of 5 ps, because at 20 ps a reference deck collapsed its time step at tt. Wider steps were tried on decks of the quick run at tt (schematic, seed 1 unless stated), each run by hand with `ngspice -b` from the bench's own deck with only the `.tran` step changed, and the reference decks at 10 ps also in a whole quick run at ff.

| Deck | Step | Result | CPU (s) |
|---|---|---|---|
| idle, slicers clocked | 5 ps | reference | 14.5 to 15.0 |
| idle, slicers clocked | 7 ps and 10 ps | time step collapsed on `xbias.enb` at 1.71 ns and 0.21 ns | |
| idle, slicers clocked | 8 ps | ran | 15.6 |
| reference, no slicers (four decks) | 10 ps against 5 ps | drift per period 8 to 12 µV lower, mean hold 9 to 12 µV lower | 9.7 to 10.7 against about 14 |
| comparator ramp, seed 1 | 10 ps against 5 ps | same 16 decisions, same string top within 1 µV | 18.4 against 32.9 |
| comparator ramp, seed 2 (centred) | 10 ps against 5 ps | decision 8 of 16 turned over, so the ramp was not monotonic and the seed failed | 17 to 18 against 27.5 |
| reference decks in the quick run at ff (13 decks, seeds 1 to 5) | 10 ps | two collapsed at 0.407 ns, on `xbias.enb` (seed 1) and on `vref` (seed 3), and both seeds failed | |

The idle collapses fall about 86 ps into a clock period, where two slicers regenerate (see the note on the ff time step), and at 8 ps a run took no less CPU time than at 5 ps, so the slicers' regeneration rather than the step count appears to set the cost. The pilot and idle decks therefore keep 5 ps.

The comparator ramp keeps 5 ps. A level within a millivolt of the offset regenerates slowly, and at 10 ps the integration error decided it differently from its neighbours.

At tt the reference decks at 10 ps moved a settled reference hold by about 50 µV (the drift shift over the slope of about 0.28 per period near zero drift, plus the mean shift) for 70% of their CPU time, and they ran through the quick runs at tt and ss. At ff two of them stopped on the time step 7 ps after the pilot period starts at 0.4 ns (`python -m laokeen.pkbench --corner ff --quick --parallel 2`), so the reference decks keep 5 ps as well.
