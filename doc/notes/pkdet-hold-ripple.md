# Hold ripple of 23 mV per pilot period

With a 40 fF hold and a 150 kohm bleed the hold fell by 23 mV between pilot peaks (tt, 40 mV pilot P, scratch transient of the schematic). Successive approximation at 1 GHz samples the hold at two phases of the 2 ns pilot period, so the ripple would have entered the reading. The ripple of a peak detector is n·Vt·T/tau for a settling time tau, so the hold was raised to 100 fF and the bleed to 2 Mohm. The zero-drift solve now shows a settling time of about 35 ns at tt (drift 0.057 mV per period for each mV away from the settled hold) and about 2 mV of ripple.
