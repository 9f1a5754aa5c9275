# First slicer too slow at ss once junction areas are added

With the junction areas of the project's device symbols, the first slicer (StrongARM with 100-fin input and threshold devices on a 12-fin tail) made 13 wrong decisions of 32 at ss in `benches/slicer_tran.sp`, where its clock-to-q read 82 ps at ±100 mV and no ±5 mV decision settled inside the cycle (schematic, ss, run in the slicer's scratch folder). The figure of under 60 ps at ss in the first slicer's notes was measured before the junction rule was added to the device symbols.

The drains of the four 100-fin devices on x and y carry about 7 fF more on each of x and y with the junction rule, which the 12-fin tail and the 8-fin latch cannot move in time. The revised slicer puts those devices in a resistor-loaded preamplifier, where their drain capacitance sets the preamplifier's pole instead, and drives a 96-fin StrongARM input pair on a 32-fin tail. In the same testbench at ss it makes no wrong decision, with 57 ps at ±100 mV and 69 ps at ±5 mV following a ±50 mV symbol.
