# Detector decks stall at ff

In the CI run of the pkdet bench at ff, every seed stopped in its first idle solve with "Timestep too small" at about 1.46 ns, on the bias cell's enable inverter output (`xbias.enb`), so the bench gives no figure at ff (schematic, five seeds, mismatch on the detector and comparator). The first deck of seed 2 runs to the end with `.option method=gear`. A rerun of every stalled deck with gear integration was tried in the bench, and each seed then stalled in a later solve of its idle hold, gear or not (standalone run of `python -m laokeen.pkbench --quick --corner ff`). The rerun was taken out again, and the ff stall is open under the detector's reading-error row.
