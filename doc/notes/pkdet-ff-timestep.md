# Detector decks stall at ff

In the CI run of the pkdet bench at ff, every seed stopped in its first idle solve with "Timestep too small" at about 1.46 ns, on the bias cell's enable inverter output (`xbias.enb`), so the bench gave no figure at ff (schematic, five seeds, mismatch on the detector and comparator). The same deck of seed 2 runs to the end with `.option method=gear`, in 12 s. The detector benches therefore repeat a run that stops on a time step too small once with gear integration, and the bench prints how many runs needed it (`gear_reruns`). Every other failure still stops the seed.
