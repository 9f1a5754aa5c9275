# Slicer x and y precharge too weak at ss

With 4-fin precharge devices on x and y, the slicer_tran testbench at ss made six wrong decisions on the error slicer at ±5 mV around a 160 mV threshold, and every wrong decision repeated the previous one. The x and y nodes returned only to about 0.58 V during the low half of the clock, because they also recharge the tail node through the 400 fins of the input pairs, so each decision started from the last one. The x and y precharge devices were widened to 8 fins, which brings both nodes back to the supply within the low half period at ss, and the testbench then makes no wrong decision at tt, ss or ff.
