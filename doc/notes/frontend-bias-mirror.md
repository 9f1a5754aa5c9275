# Bias outputs short of 20 uA per fin

The first cut gave 17.7 uA per fin in the vbn diodes at tt instead of 20. The PMOS legs run at about 0.23 V drain-source voltage against 0.37 V in their diode, and channel-length modulation at l=21n costs the difference. The reference resistor was lowered from 24.5k to 21k (22 uA), which brings the diodes to 19.6 uA per fin, and the CTLE tails were cut from 60 to 54 fins to hold the tail current.
