# Pilot D law in the params file

The first characterisation at tt fitted pilot D as it fits pilot P, with the tt table's shape scaled on both axes (reading = a · law(b · peak)). Pilot D was simulated at two peaks (30.8 and 110.3 mV above the idle hold at 20 and 40 mV peak, range 0, polarity 0, schematic, `python -m laokeen.characterise --corner tt`). Two pairs of scales meet two points exactly, and the grid search took the one on the foot of the law (a = 6.05, b = 0.34), whose extrapolation read about 900 mV at a 150 mV peak. Pilot D now takes the same corner's pilot P law with its peak axis scaled alone, which gives b = 0.85 at tt and still passes through both points.

Polarity 1 of pilot D is simulated as well, and is not taken as polarity 0. The negative peak of pilot D is its first symbol, which no other symbol precedes, and it reads higher than the positive peak that follows it. At tt the two polarities read 30.8 and 38.8 mV at 20 mV peak and 110.3 and 122.7 mV at 40 mV (same run as above, with the polarity-1 solves added). With both polarities taken as polarity 0, the model's pre-cursor reading rD− would read low against the circuit's. The two extra solves add about 6 CPU seconds at tt. Pilot P keeps polarity 1 equal to polarity 0, because the tt table shows its two polarities within 1%.
