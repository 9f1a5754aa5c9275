# Front-end operating point with the revised detector

With the revised detector in `rx_afe`, ngspice's gmin stepping fails on the front end's operating point, and source stepping succeeds in some decks and fails in others. Where it fails, ngspice falls back to a transient operating point, which left the front end in a state that loads the CTLE output far more than the detector's own 3.9 fF per side (ac run of the detector alone at tt, en high and low). The CTLE's ac boost from the pads fell from 6.72 dB (front end without the detector) to 2.61 dB (`benches/ctle_ac.sp` at tt), and the long channel's pulse at the CTLE output read 91.5 mV with a first post-cursor of 0.376 of the main cursor, against 128.9 mV and 0.195 before the detector was revised (characterisation at tt, `python -m laokeen.modelbench --corner tt`). The short channel's pulse deck converged by source stepping and was unchanged.

A shunt of 1 Tohm from every node to ground (`rshunt=1e12`) lets source stepping converge in every deck tried. The ac boost is then 6.61 dB and the long channel's pulse 128.5 mV with a post-cursor of 0.200, which matches the front end before the revision to within the detector's own load. The shunt draws under 1 pA from any node, which is below the devices' own leakage, so it changes no figure otherwise. Gmin stepping still fails after several CPU minutes on the front end, so it is skipped (`gminsteps=0`) and source stepping starts at once, which took the ctle ac deck from 103 to 18 CPU s at tt with the same 6.61 dB. Both options are set once in the `[spice]` options of `signoff/rx.toml`, which signoff puts in the header of every run, and `python/laokeen/corners.py` copies it into the headers of runs outside signoff.


The shunt alone was not enough. The short channel's pulse deck at tt still failed source stepping and took the transient fallback, which read a pulse of 151 mV with a post-cursor of +0.014 instead of 223 mV and −0.182. An operating point of that deck showed the cause: the transient fallback cannot charge the 100 nF coupling capacitors, so the pads sat at 0.317 V instead of the termination's 0.600 V and the CTLE's input pair and tail moved with them (`op` of the deck, tt). A nodeset of the pads at the termination's divider, vdd·15/17.5, let that short channel's deck converge by source stepping with the pads at 0.600 V (`op` of the deck, tt). In the pulse decks it did not hold, though: with it the long channel's deck at tt failed source stepping instead and read 91.5 mV with a post-cursor of 0.376, and the params written from that run failed ten of the seventeen logic-bench cases. The nodeset is therefore kept only in the ac decks (`characterise.PAD_NODESET` in the CTLE's ac run, the rl bench and `benches/ctle_ac.sp`), and the pulse and lane decks run as they did before it, where the long channel's pulse at every corner and the short channel's at ss and ff came out right and the short channel's at tt took the fallback (model bench runs at tt, ss and ff).

The fallback itself can be made right. Its default run of 10 µs cannot charge the coupling capacitors through the termination's 2.1 kohm (about 210 µs), and a fallback of 1 ms at 100 ns steps (`optran 1 1 1 100n 1m 0`) gave the long channel's pulse at tt as 130.8 mV with a post-cursor of 0.204 and mid at 0.523 V, but it took 8.8 CPU minutes for the one deck, which CI cannot afford in every characterisation. The 1 ms fallback was therefore not kept.

## Fix

The front end's operating point does not depend on the channel, because the coupling capacitors block DC. Each characterisation therefore solves it once, in a deck that holds the front end without the channel and the coupling capacitors (`characterise.operating_point`), and gives every node voltage of that solution to the pulse and ac decks as a `.nodeset`. The operating-point deck converged by source stepping at tt, ss and ff in 6 to 15 CPU s, with the pads at the termination's divider, which the characterisation checks (within 2% of vdd·15/17.5). From its nodeset every pulse deck then converged without stepping. At tt the short channel's pulse read 222.9 mV with a post-cursor of −0.183 of the main cursor, the long channel's 128.5 mV and 0.195, and the 24 dB channel's 72.3 mV and 0.491, and the CTLE's ac run gave a boost of 6.61 dB. At ss the three read 214.8, 126.3 and 72.6 mV (boost 6.12 dB), and at ff 201.9, 114.1 and 63.5 mV (boost 6.13 dB). No deck took the transient fallback. Each pulse deck also got cheaper, 58 to 64 CPU s against 60 to 100 s, and the ac run 1.2 s against 11 s (schematic, `characterise.ctle_ac` and `characterise.pulse` at each corner with `corners.standalone` headers).

The rl bench keeps its nodeset of the pads alone, with which its ac deck converged at every corner. The lane deck solves its own operating point with the clock buffer's initial conditions.
