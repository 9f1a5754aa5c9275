# Crossed corners

The specification's corners move the models, the supply, the temperature and the resistor and capacitor spread together, slow with slow and fast with fast. Its ranges allow other combinations as well, and four of them were run once, outside CI, on the shortest bench of each block.

| Crossing | Models | Supply (V) | Temperature (°C) | rscale, cscale |
|---|---|---|---|---|
| X1 | ss | 0.665 | 0 | 1.15 |
| X2 | ff | 0.665 | 100 | 0.85 |
| X3 | ss | 0.665 | 100 | 0.85 |
| X4 | ff | 0.735 | 0 | 1.15 |

Every figure below comes from the schematic. The crossings and the nominal corners were run by a standalone script, not kept in the project, with a corner header from `laokeen.corners.header` and one copy of the leaf netlists for all seven, so that each column holds the same cells. That copy held the slicer as revised with its preamplifier (160-fin input devices), ahead of the cell that the lane's results were made with. The benches were `benches/ctle_ac.sp` with the slicer clocks held low and high, `benches/clkbuf_load.sp`, `benches/deser_words.sp` read by `python -m laokeen.deser_check`, the lane's short-channel pulse (`laokeen.lane.pulse` and `cursors`), the `rl` and `pi` benches (`laokeen.rlbench.run`, `laokeen.pibench.run`), and the `offset` bench at two seeds with the ladder cell added to the same copy. The peak-detector bench was not run at the crossings, because one seed at tt did not finish within 15 CPU minutes.

| Bench | Figure | Limit or budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|---|
| rl | Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | 10.01 | 13.17 | 13.26 | 9.89 |
| pi | INL (°) | at most 20 | 2.11 | 3.21 | 2.00 | 2.48 | 2.59 | 4.27 | 3.42 |
| pi | Reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pi | Smallest step (°) | | 4.71 | 4.32 | 4.56 | 4.89 | 4.43 | 4.04 | 4.05 |
| pi | Largest step (°) | | 7.13 | 7.45 | 7.01 | 7.10 | 7.26 | 7.72 | 7.49 |
| ctle_ac | Boost at 8 GHz over DC (dB) | 6 to 7 | 6.53 | 6.08 | 5.99 | 6.91 | 5.17 | 4.43 | 8.27 |
| ctle_ac | DC gain (dB) | −3 to 0 | −0.87 | −1.60 | −0.57 | −0.98 | −1.36 | −2.51 | −0.19 |
| ctle_ac | Output common mode (V) | 0.45 to 0.55 | 0.518 | 0.507 | 0.528 | 0.514 | 0.488 | 0.536 | 0.503 |
| ctle_ac | CTLE power (mW) | at most 2.0 | 1.34 | 0.96 | 1.89 | 0.92 | 1.46 | 1.06 | 1.56 |
| pulse | Short channel h1/h0 | at least −0.23 | −0.182 | −0.128 | −0.173 | −0.173 | −0.126 | −0.091 | −0.222 |
| clkbuf_load | ck rise, 20 to 80% (ps) | | 11.9 | 19.6 | 7.7 | 17.0 | 9.6 | 15.6 | 9.7 |
| clkbuf_load | ck fall, 80 to 20% (ps) | | 9.8 | 15.2 | 6.7 | 13.7 | 8.1 | 12.4 | 8.4 |
| clkbuf_load | ck duty (%) | | 49.3 | 48.4 | 49.8 | 48.9 | 49.5 | 49.0 | 49.7 |
| deser_words | Wrong bits (of 176) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| deser_words | Setup margin (ps) | at least 60 | 108.1 | 106.3 | 101.9 | 106.2 | 106.3 | 108.2 | 104.7 |
| deser_words | Hold margin (ps) | at least 30 | 111.6 | 113.9 | 108.5 | 113.9 | 111.6 | 116.3 | 108.1 |
| offset | Data slicer offset, seed 1 (mV) | | −2.5 | −2.5 | −2.0 | −2.5 | −2.5 | −3.0 | −2.0 |
| offset | Error slicer offset at the mid threshold code, seed 1 (mV) | | −6.25 | −6.25 | −4.75 | −5.0 | −9.0 | −5.75 | −5.75 |
| offset | Error threshold at the mid code (mV) | | 186.6 | 163.2 | 213.4 | 152.9 | 185.0 | 132.3 | 239.4 |
| offset | Error threshold at code 63 (mV) | at least 280 | 367 | 321 | 420 | 301 | 364 | 260 | 471 |

The CTLE boost is the figure that moves most, and it leaves its 6 to 7 dB window at X2 (5.17 dB), X3 (4.43 dB) and X4 (8.27 dB). At the nominal corners it stays at or near the window because the degeneration, the load and the tail current move together. At a crossing the resistors and capacitors move against the devices, so the boost moves by about 2 dB either way. The same copy also reads 5.99 dB at nominal ff, just under the window. With the slicer cell of the lane's results in its place, ctle_ac gives 6.12 to 6.45 dB at ff, 5.28 to 5.55 dB at X2 and 4.55 to 4.71 dB at X3, so the revised slicer's load costs about 0.3 dB at ff and the crossings miss with either cell. The short channel's h1/h0 follows the boost and reaches −0.222 at X4, 0.008 from its limit.

The return loss depends mostly on the termination and the pad capacitance, so it moves with rscale and cscale and hardly with temperature or supply. Its lowest figure is 9.89 dB at X4, where the resistors and capacitors are both 15% high. The interpolator keeps every step positive at every crossing, and its INL is largest at X3 (4.27° against 3.21° at ss). On the bench's lumped load of 15 fF per phase the clock buffer's edges were slowest at ss. With the real load (second round below) X3 is within 0.02 ps of ss. The deserialiser delivers every bit with at least 101.9 ps of setup and 108.1 ps of hold margin. At X2 the deserialiser deck's operating point needed gmin stepping and ngspice printed a singular-matrix warning before completing it. The project's ngspice runner stops on that warning, so the X2 figures were read from the completed run.

The threshold string's top code reaches 260 mV at X3, under the 280 mV that the error slicers need to decide above the short trace's +1 level, and 301 mV at X1. The reach is lowest where slow devices meet low resistors (X3) and highest where fast devices meet high resistors (X4). Two seeds give no offset statistic, so the offset rows only compare one seed across the runs. At every run but X1 the offset of the error slicer at code 63 fell beyond the offset bench's input staircase, so it is not given.

The CTLE's figures were run again on the final front end (the slicer as committed and the training path in `rx_afe`), and the design note on the CTLE at the crossed corners gives them with one attempt at a fix, which was not kept. There the boost reads 7.01, 5.35, 4.59 and 8.42 dB at X1 to X4, and 6.68, 6.22 and 6.19 dB at tt, ss and ff.

## Second round

Three of the items that the first round left open were run again, each from the schematic of the committed cells, with a corner header from `laokeen.corners.header` for each crossing and scratch scripts that are not kept.

The clock buffer's slow edges came from the bench's lumped load of 15 fF per phase. `benches/clkbuf_load.sp` now hangs the lane's own clock load on ck and ckb (the front end on an idle line with its two slicers on each phase and the disabled detector, the retiming latches and the first divider), and with it no edge is slower than 12.7 ps.

| Figure | Budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| ck rise, 20 to 80% (ps) | at most 15 | 9.16 | 12.68 | 7.61 | 10.30 | 9.55 | 12.66 | 7.67 |
| ck fall, 80 to 20% (ps) | at most 15 | 7.79 | 10.09 | 6.70 | 8.66 | 8.01 | 10.43 | 6.74 |
| ck duty (%) | 48 to 52 | 48.93 | 48.69 | 49.22 | 48.83 | 49.00 | 48.80 | 49.26 |
| Clock buffer power (mW) | at most 2.0 | 0.180 | 0.150 | 0.230 | 0.141 | 0.190 | 0.154 | 0.229 |

The lane's own deck, run for 4 ns at ss, gives 12.63 to 12.70 ps for ck's rise at the slicers. The design note on the clock edges with the real load gives ckb, both codes and the runs.

The threshold string's reach at X3 is 257 mV (2·(vdd − mid), with mid at 0.536 V), and the model characterised at X3 settles dLev at threshold codes 26 to 32 (106 to 131 mV) on the short channel over eight seeds, trained and locked on each. The short trace's +1 level at X3 is 124 to 129 mV at the taps found, far under the 159 to 225 mV of the nominal corners, so the reach at X3 is sufficient (design note on the threshold reach at X3).

`benches/ctle_ac.sp` now takes the whole front end (`rx_afe`) as load and reproduces at all seven corners the boost that the design note on the CTLE at the crossed corners gives for the committed cell (4.59 to 8.42 dB). Two more attempts at the CTLE's boost were made, a denser input pair and a replica loop that holds gm·R. The loop met 6 to 7 dB at all seven corners (6.22 to 6.93 dB), but it moved the output common mode to 0.449 to 0.566 V and, through its low zero, cut the long channel's zero-forcing eye estimate by 30 to 46% at the nominal corners. Neither was kept (design note on the CTLE boost at the crossed corners). The detector was not run at the crossings.
