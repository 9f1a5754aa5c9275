# Detector gain collapses at ss

With the gain-stage tails mirrored from vbn, the law at ss (`python -m laokeen.pklaw`, schematic, zero-drift solve) read a 20 mV pilot P in range 0 as 7.2 mV above the idle hold and a 50 mV pilot as 64.8 mV, against 51.3 and 174.1 mV at tt, and the reference read 1.2 mV against 49.7 mV. The chain gain from the ctle output to the rectifier gate fell from 9.7 at tt to 5.2 at ss at DC, and from 5.8 to 2.8 at 8 GHz (ac runs of the schematic). The gain of each stage is gm·R, the vbn current does not track 1/R, gm/I falls at 100 °C, and the third stage lost its drain headroom as vdd fell to 0.665 V. At the same time the rectifier's duty penalty grows with temperature, so a small pilot no longer lifts the hold off the foot of the law.

The stages now take their tail current from a constant-gm core inside the cell (a 1:8 pair with a resistor, started from vbn through 2 Mohm), so each gain is close to a ratio of resistors, and the loads were lowered so that the third stage keeps 0.15 V across its input devices at ss. The chain gain is now 9.1, 6.2 and 9.9 at DC and 5.7, 3.6 and 7.0 at 8 GHz at tt, ss and ff. The rest of the loss at ss is bandwidth (R and C both 15% up) and the moderate inversion of the gain devices, and the law at ss is recorded by `make pkdet-law`.
