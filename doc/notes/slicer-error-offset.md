# Error slicer offset row missed at ss

The revised slicer meets the error slicer's offset row at ff but not at ss. On the bench's 20 fixed seeds the error slicer reads 12.37 mV at 3 sigma about the ladder's mid code (163 mV at ss) and 12.83 mV about its top code (321 mV at ss), against the specification's 12 mV (offset bench, schematic, ss). At ff it reads 10.23 and 10.38 mV. Three designs were recorded at ss:

| Attempt | Top code at ss (mV, 3 sigma) |
|---|---|
| Input and threshold pairs on one mirror tail, 96-fin StrongARM, 16-fin latch | 16.3 |
| Pairs regrouped onto two tails, otherwise the same (kept) | 12.83 |
| As kept, with a 24-fin latch | 12.99 |

The first and third designs were run while the bench's staircase still took 2 mV steps beyond ±6 mV, and the kept one with its final 3 mV steps.

The rest is set by the preamplifier's gain at the top code, about 1.4 at ss, which the supply leaves no room to raise (see the note on the preamplifier's gain), and by the seeds. The 20 fixed seeds draw the four preamplifier devices with a spread 22% above their expected one, and the per-device weights at the top code at ss predict a sigma of 3.3 mV for the population against 3.96 mV on these seeds. Over 200 seeds at tt (the slicer offset sweep) the error slicer reads 9.64 mV about the mid code and 9.31 mV about the top code, with a sigma of 3.16 and 3.09 mV, and the 20-seed figure of its ten batches runs from 6.71 to 12.13 mV. The bench's own seeds are the first batch, at 11.34 mV.

Note that the top code lies beyond what the CTLE can deliver at ss. Its trip point needs outp at the common mode plus 160 mV, 0.667 V, above the 0.665 V supply that the CTLE's load resistors hang from.
