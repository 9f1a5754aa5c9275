# Slicer preamplifier gain under the planned 2.6 at ss

The plan asked for a preamplifier gain of at least about 2.6 at ss. The preamplifier of the revised slicer reaches 2.20 at tt, 1.70 at ss and 2.53 at ff (small-signal gain from the inputs to the StrongARM inputs with the clock held low, schematic, at each corner's CTLE output common mode).

The gain is set by the load drop, at about (gm/Id)·drop/2 with gm/Id near 25 in weak inversion at 100 °C. The drop is limited by the top threshold code. There the pair that compares inp with thp has both gates at the common mode plus half the threshold, 0.67 V at ss, so its tail sits near 0.43 V and the loads may drop only about 0.15 V from the 0.665 V supply before the pair leaves saturation. Three designs were tried:

| Attempt | Gain at ss | Result |
|---|---|---|
| 700 Ω resistor tail, 1.3 kΩ loads | 2.25 | collapses at a large threshold (see the note on the resistor tail) |
| Current-mirror tail, 1.3 kΩ loads | 1.95 | pole at 6.6 GHz at ss, wrong decisions at ±5 mV after a ±50 mV symbol in `benches/slicer_tran.sp` |
| Current-mirror tail, 1.1 kΩ loads (kept) | 1.70 | pole at 7.3 GHz at ss, no wrong decision |

The offset rows are met, where they are, by the size of the preamplifier pairs (160 fins) and of the StrongARM input pair (96 fins) instead of by gain. The StrongARM (input pair and latch) adds about 2.1 mV at the top threshold code at ss, where the preamplifier's gain is lowest, and that is the main reason the error slicer misses its row at ss.
