# Resistor stand-in for the reference taps drooped

Before the ladder's reference string reached main, the law decks hung rfp, rfn and rfm from the bias cell's vref through a 200 kohm string with 1 pF on each tap. Each pulse moves the edge capacitor and the select load between the rest tap and rfp or rfn, about 6 fF times the amplitude every 2 ns, so a 200 kohm string lost a large part of the amplitude. At a 50 mV reference the peak-hold's input rose 81 mV against 96 mV for the long channel's pilot P of the same peak (tt, transient of the cell). The stand-in was cut to 40 kohm for design runs, which pulled vref down to 0.29 V, and no figure was recorded with it. The decks now use the ladder itself.
