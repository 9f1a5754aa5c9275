# Peak-hold amplifier gain at the low common mode

The fast peak-hold compares the chain's output with the hold on a PMOS pair at about 50 mV of common mode, and its output drives an NMOS follower whose source is the hold. The output must sit a follower threshold above the hold, while the pair's drain can rise only to a pair threshold above it, so the output device keeps 0.1 to 0.2 V across it. A lone PMOS fin at 0.36 V of gate drive and 0.19 V of drain voltage gives gm/gds of 10 (tt, scratch dc run), and the amplifier's gain at its working output level of 0.22 to 0.25 V was 4.2 with 6-fin pairs and 8-fin loads, and at most 8.7 over pairs of 4 to 12 fins, loads of 4 to 16 fins and tails of 8 to 30 fins (scratch deck of the amplifier alone at tt, schematic, dc sweep of the input). A 4-fin pair with 4-fin loads gave 1.4 to 2.1 at ss.

A second stage (a PMOS common source with a current-source load) raised the loop gain, but the loop rang and the hold overshot the input by 15 to 90% of the pulse with or without a Miller capacitor and zero resistor (scratch deck of the peak-hold at tt driven by the cell's own chain output for the long and short pilots).

With the plain amplifier in the cell, the peak-hold's swing was 0.93 and 0.96 of the chain output's for the long channel's and the short trace's pilot P at 50 mV (tt, transient of the cell), a spread of 3.5%, because the hold lagged the input by 15 to 20 ps on the rising edge and went on rising after the input had turned.

A 3 fF capacitor from the chain's output to the follower's gate now carries the edges around the amplifier, which only corrects the slower remainder. With it the scratch deck of the peak-hold read the three shapes within 0.76% at tt, 1.15% at ss and 1.29% at ff (tt chain waveforms at all three). The amplifier's gain stays under the 10 of the plan.
