# Characterisation pulses at 2 ps steps

The lane's pulse run took 1 ps steps, and at tt one channel's pulse over 6 ns cost 98 CPU seconds (schematic, whole `rx_afe` behind `ch_short`). Three channels at that step would use most of the three CPU minutes that a corner's characterisation is given, before the interpolator sweep and the detector solves. The pulses are now run at 2 ps steps to 3.4 ns and resampled to the 1 ps grid of the params file. On `ch_long` at tt the 2 ps run stays within 0.075 mV of the 1 ps run everywhere (0.06% of the 128.9 mV peak) and costs 16 CPU seconds. The whole characterisation at tt then takes 116 CPU seconds in the run that wrote `tests/cases/model_tt.params` (`python -m laokeen.characterise --corner tt --out tests/cases/model_tt.params`): 1 for the ac run, 15 for each pulse, 30 for the interpolator sweep and 40 for the detector. At ss and ff it takes 111 and 115 CPU seconds.

The 3.4 ns stop leaves each pulse at least 24 UI past its peak. The last UI of each pulse is checked against 1% of its peak, and at tt it reads 0.02% (short), 0.14% (long) and 0.47% (24 dB).
