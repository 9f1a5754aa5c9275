# Reference windows at ss and the reference flops at start

The reference generator makes its +1 and −1 windows from three flops clocked by ck and ckb, through NOR and NAND gates, and the windows drive the switches to rfp, rfn and rfm. With 1 and 2-fin gates the 62.5 ps windows reached only 0.5 V of the 0.665 V supply at ss, so the switches were never fully on and the reference step at the edge node was about half of its value (transient of the cell at ss in pilot D's pattern). The window gates are now 2 to 8 fins and the switch drivers 4 and 6 fins, and the windows reach the full supply at ss.

In the first transients an extra +1 window appeared at the start at ss, because the operating point had left one flop's master latch high while ck was low. The coupling capacitors kept the step for tens of ns. The law decks now start the three flops and their master latches at rest, which is where the gate leaves them in the circuit.
