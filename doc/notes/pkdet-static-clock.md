# Runs abort with the clock held low

With ck held low and ckb high, every transient of the detector stopped at 3.11 ns with "timestep too small" (ngspice 45, tt, schematic), on whichever source happened to be named. The same decks run with the clock running, and with ck held high. The law runs hold ck high and ckb low, since the reference gate is not used there, and every bench run that pulses the reference or clocks the slicers runs the clock.
