# Lane operating point

With the static deserialiser latches in place, the operating point of the whole lane failed at tt. Gmin stepping, source stepping and the transient fallback all failed, and every node came out as NaN. The interpolator, clock buffer and deserialiser converged on their own, and so did the front end with its slicer clocks tied low. The cause is the clock buffer. It is AC-coupled and self-biased, so with no clock running ck and ckb both idle near mid-rail, where the four slicers, their SR latches and 40 latches all sit in their high-gain region at once.

The lane deck now gives ck and ckb initial conditions at opposite rails (`.ic`, without `uic`). The operating point then converges by source stepping, and the buffer takes over at the first time step. The first compared word is taken 1.5 ns after the first PRBS bit reaches the slicers, by which time the buffer has settled.
