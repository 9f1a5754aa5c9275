# Singular matrix at the detector's operating point

The detector's decks set initial conditions on the reference generator's flops (`fa`, `fb`, `fc` and their master nodes at 0 V), because the operating point may otherwise pick either state of a latch. With the 8 GHz clocks running from time zero, ngspice often meets a singular matrix on the flops' transmission gates (`n.xd.nfct1p#di`, `n.xd.nfbt1p#t`) while it searches for that operating point, and then finds it by gmin or source stepping. The project's run check (`laokeen.ngspice.run`) fails any log that contains "singular matrix", so the first quick run of the pkdet bench at tt (schematic) lost seeds 4 and 5 on runs whose transients had gone to their end.

The bench now accepts such a run only when every singular matrix appears before ngspice prints the initial transient solution, the transient writes its data, and no other failure appears in the log. Each seed prints the number of runs accepted this way (`sN_singular_op_runs`). In the first tt run that was 1 to 10 runs per seed out of about 15. A singular matrix during the transient still fails the seed.
