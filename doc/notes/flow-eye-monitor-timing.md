# Eye monitor held back: setup at the slow corner

An eye monitor was added to `rx_ctrl` (a scan of the error slicers' threshold code and an interpolator offset from the data phase while the loop stays locked, with its results in a second register page). On the model it passed every logic-bench case, three scan cases of its own at 0 and ±200 ppm, and every RTL test, and its rule was run once on the transistor lane at tt. It added about 1800 cells (Yosys generic synthesis, 7348 before and 9132 after).

Routed through the flow bench on three cores, the block with the monitor missed setup at the slow corner. The first run gave −1.2 ps, on a path from the loop's low-passed integral through the step decision into the interpolator code. Its rounding was then registered beside the integral, which gave the same figures in the logic bench, and the second run gave −10.7 ps on the loop's level count from `data` into `level_q`. That path met by 17.2 ps without the monitor. Hold, the fast corner and routing were clean in both runs (extracted layout, flow bench, 50 and 62 CPU minutes).

The monitor is therefore not part of this release, and the committed RTL is the one that meets every flow row. Counting the votes and the level with a tree of small adders instead of a chain met setup by 40.9 ps without the monitor in a trial of the flow bench, and is the next step before the monitor can come back. The change would need the planted fault on the loop's vote rewritten for the new count.
