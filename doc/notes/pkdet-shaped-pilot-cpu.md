# Shaped pilots took 98 s a run

A pilot built from the sampled pulse response at 1 ps per point made each run of the cell (two pilot periods, tt) take 98 CPU seconds against 10 s for the reference, because every point of a PWL source forces a time step. The shaped pilots are now written at 4 ps per point with a symbol's main cursor on a point, and a run takes about 15 CPU seconds. The pulse itself is still folded into the pilot period at 1 ps.
