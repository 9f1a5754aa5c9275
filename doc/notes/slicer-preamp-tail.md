# Slicer preamplifier with a resistor tail collapses at a large threshold

The first preamplifier (160-fin input and threshold devices on one shared tail of 700 Ω, 1.3 kΩ loads, 1.8 fF neutralisation) met the data slicer's row at tt on the 20 fixed seeds (11.59 mV at 3 sigma). At the ladder's top threshold code (367 mV at tt), the nominal trip point moved by −3.25 mV and 14 of the 20 seeds tripped beyond the bench's ±24 mV staircase, for 68.5 mV at 3 sigma (offset bench, schematic, tt, run in the slicer's scratch folder).

At a large threshold the conducting input and threshold devices have their gates at the common mode plus half the threshold, so the shared tail node rises by the same amount. A resistor tail then passes more current, which doubles the load drop just as the tail node leaves less room for it, and the pair falls into triode with no gain left.

The tail was replaced by a current mirror from a diode that takes 20 µA from vdd through 21 kΩ inside the cell, so the tail current no longer follows the threshold and no bias port is needed. The load drop is held to about 0.15 V, which keeps the pair that carries the threshold in saturation at the top code at ss.
