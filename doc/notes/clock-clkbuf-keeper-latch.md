# Clock buffer keepers latched the two chains

Cross-coupled keepers of 3 fins between the second-stage outputs of the ck and ckb chains, with 10 kohm self-bias resistors, held ck at vdd after start-up at ss, and the same ring with a 4-fin second stage failed to find an operating point. The keepers were as strong as the inverters that drive them, so the pair behaved as a latch. The keepers are now 1 fin against a 3-fin second stage, and the self-bias resistor is back at 20 kohm.
