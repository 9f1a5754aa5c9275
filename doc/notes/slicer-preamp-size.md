# Slicer preamplifier pairs of 100 fins miss the data offset row

The first preamplifier kept the 100-fin devices of the first slicer (resistor tail of 900 Ω, 1.8 kΩ loads, a 32-fin StrongARM on a 12-fin tail). The data slicer read a sigma of 4.21, 4.46 and 4.17 mV at tt, ss and ff, which is 13.96, 14.59 and 13.87 mV at 3 sigma with the mean included (offset bench, 20 seeds, schematic, data slicer only, counted from the circuit without mismatch, which tripped at 0.25 mV). A per-device run at tt gave each preamplifier device a weight near 1 and the StrongARM input pair a weight of 0.3, as the preamplifier's gain of 3.1 predicts.

The four preamplifier devices alone give 2·15/√100 = 3.0 mV, but the 20 fixed seeds of the bench draw them with a spread 22% above that (3.66 mV against 3.06 mV over 200 seeds of the same draw), and the StrongARM and its latch add about 2 mV on the same seeds. Wider devices were therefore needed: 128 fins gave 12.32 mV at tt and 12.78 mV at ss, and 160 fins gave 11.48 mV at tt.

The 160-fin pairs are kept. They load the CTLE with more than the 5 fF per side of the first slicer's budget, so the Miller share of each device's gate-drain capacitance is cancelled by a 1.8 fF capacitor from each input to the opposite preamplifier output. The kept slicer shows 4.96 fF of differential input capacitance per side at tt, against 6.4 fF for the 100-fin preamplifier without the capacitors (ac run with the clock held low).
