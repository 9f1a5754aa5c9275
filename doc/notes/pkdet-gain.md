# Too little gain ahead of the rectifier

Two degenerated stages gave a single-ended gain of 4.6 at DC and 3.0 at 8 GHz from the ctle output to the rectifier gate (ac run of the schematic at tt), so a 20 mV pilot peak lifted the hold by less than the rectifier's duty penalty and read on the flat foot of the law. A third stage was added with a single load, so that the rising side has the whole 0.38 V of swing, and the degeneration was reduced. The chain now gives 10.4 at DC and 6.0 at 8 GHz, and a 20 mV pilot P reads 57 mV above the idle hold at tt.

The gain of each stage is gm·R, so it moved with the corner until the tails were fed from a constant-gm core (see the note on the gain at ss). The duty-matched reference reads the chain's law on each die, and the decode corrects the tt law with it.
