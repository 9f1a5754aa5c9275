# Single-ended output stage in triode

The chain's last stage drives the peak-hold from one load, which carries half its tail current. With three stages and a 5 kohm load on the third, that load dropped 0.45 V at tt, the output sat at 0.25 V, the stage's pair went into triode, and the gain from the detector's input to the peak-hold's input fell to 0.87 at 1 GHz (op and ac run of the cell, tt). A single-ended output can carry only about 0.2 V of drop at ss, so its gain is limited to about gm·R/2 with gm·R under 3.

The chain now has four stages. The first three are differential with 2 kohm loads and 0.4 kohm of degeneration, bypassed for peaking, and the last takes half their tail current into a 3.5 kohm single load, which leaves its output at 0.50 V at tt and 0.43 V at ss.
