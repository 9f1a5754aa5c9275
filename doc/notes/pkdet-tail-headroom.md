# Detector tails starved by the input common mode

The first detector cut biased the gain-stage inputs at 0.35 V behind the coupling capacitors. At tt its first stage carried 17 uA per side instead of the 40 uA that two tail fins take from vbn, because the sources sat near 0.1 V and left the tail devices in triode (operating point of a scratch deck, schematic). The gain-stage inputs now sit at 0.47 V from their own tap of the bias divider, and the followers take a lower tap of about 0.19 V, so the tails see about 0.15 V and the hold still idles near 0.11 V.
