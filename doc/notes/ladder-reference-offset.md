# Reference buffer offset

The reference string's buffer was first drawn as four times the reading buffer (8-fin tail, 64-fin input pair, 32-fin mirror loads, 240-fin pass device and 8 pF on its output), which keeps the reading buffer's poles and current densities. Its ratio error over tt, ss and ff at 0.665, 0.70 and 0.735 V was within −0.13% (`make ladder-reference`, schematic). Unlike the reading buffer, whose offset only moves the ruler that the hold is read against, this buffer's offset scales every reference amplitude, and calibration passes that error on to every decoded pilot.

A scratch run put delvtrand (15 mV over the square root of the fins, numpy seeds 1 to 20) on the six buffer devices of the generated netlist and solved one operating point per seed with the bias cell at tt and 0.70 V. The buffer's output sat 4.4 mV (1.27% of vref) from vref at one sigma, with a mean of −0.61% and 4.4% for the mean's magnitude plus three sigma. The 32-fin loads contribute about 3.7 mV between them, referred to the input at roughly the ratio of the two pairs' transconductances, and the 64-fin input pair about 2.7 mV.

The buffer now has 512-fin input devices and 128-fin loads on 680 Ω source resistors (60 mV), with the tail at 32 fins (about 180 µA) so that the loads keep the pass device's current density, and the pass device on 363 Ω for the same drop. The same scratch run gave a sigma of 0.37% and 1.36% for the mean's magnitude plus three sigma. With delvtrand on every device of the ladder, the bench's own mismatch rows (20 seeds, rf code 15) give a sigma of 0.37%, 0.38% and 0.36% at tt, ss and ff, and 1.20%, 1.33% and 1.10% for the mean's magnitude plus three sigma (`make ladder-reference`, schematic, recorded in Ladder reference amplitudes). The price is a larger systematic offset at the low supply, −0.68 mV at ss and 0.665 V against −0.37 mV before, which takes the worst ratio error from −0.13% to −0.22%, and about 0.1 mW more.

Three sigma still exceeds the 1% that the error budget leaves for mismatch after calibration. Wider devices or more degeneration would close it, and the degeneration is limited by the pass device's headroom at 0.665 V, where ftop sits only 0.32 V under the supply.
