# Front-end operating point with the revised detector

With the revised detector in `rx_afe`, ngspice's gmin stepping fails on the front end's operating point, and source stepping succeeds in some decks and fails in others. Where it fails, ngspice falls back to a transient operating point, which left the front end in a state that loads the CTLE output far more than the detector's own 3.9 fF per side (ac run of the detector alone at tt, en high and low). The CTLE's ac boost from the pads fell from 6.72 dB (front end without the detector) to 2.61 dB (`benches/ctle_ac.sp` at tt), and the long channel's pulse at the CTLE output read 91.5 mV with a first post-cursor of 0.376 of the main cursor, against 128.9 mV and 0.195 before the detector was revised (characterisation at tt, `python -m laokeen.modelbench --corner tt`). The short channel's pulse deck converged by source stepping and was unchanged.

A shunt of 1 Tohm from every node to ground (`rshunt=1e12`) lets source stepping converge in every deck tried. The ac boost is then 6.61 dB and the long channel's pulse 128.5 mV with a post-cursor of 0.200, which matches the front end before the revision to within the detector's own load. The shunt draws under 1 pA from any node, which is below the devices' own leakage, so it changes no figure otherwise. Gmin stepping still fails after several CPU minutes on the front end, so it is skipped (`gminsteps=0`) and source stepping starts at once, which took the ctle ac deck from 103 to 18 CPU s at tt with the same 6.61 dB. Both options are set once in the `[spice]` options of `signoff/rx.toml`, which signoff puts in the header of every run, and `python/laokeen/corners.py` copies it into the headers of runs outside signoff.

Which node held the transient fallback's state was not found.
