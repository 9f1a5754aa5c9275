# CTLE boost high into the real slicer load

The degeneration chosen against 30 fF per side (325 ohm, 260 fF, 200 ohm loads) gave 7.17 dB of boost at tt once the four slicers and the 20 kOhm common-mode sense replaced the lumped load. The slicers present about 2 fF each with their clock low, so the output pole moved up and the 8 GHz gain rose with it. The clock state also matters, because with the clocks held high the same deck gives 0.2 to 0.3 dB less boost, and a running clock falls between the two. Over corners and clock states the boost ran from 6.21 to 7.17 dB, so a smaller RC alone would have left almost no margin at either end of the window.

A grid over the degeneration RC and the load resistor showed that a lower zero narrows the spread, because the 8 GHz gain then sits closer to the shelf and depends less on the RC spread. The degeneration is now 275 ohm and 330 fF (zero near 1.75 GHz) and the loads are 190 ohm, which centres the DC gain in its window. Over tt, ss and ff with the clocks held low and held high the boost now spans 6.19 to 6.89 dB in the schematic (benches/ctle_ac.sp and the lane's ctle_ac run). The tail current and power are unchanged.
