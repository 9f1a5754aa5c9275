# Feedforward capacitor made the chain peak

With the peak-hold's feedforward capacitor (3 fF) taken from the node that also feeds the peak-hold's input, the gain from the detector's input pins to that node rose from 5.6 at 1 GHz to 7.2 at 8 GHz at tt, and to 9.0 at 4 GHz when the capacitor sat on the peak-hold's input itself (ac runs of the cell with the peak-hold idle, range 0). The amplifier's output moves in phase with the input with a gain of about five at those frequencies, so the capacitor acts as a negative load on the node that drives it.

The feedforward now comes from a half-current pair of its own in the last stage, with its own load and the same polarity switch, so the peak-hold's input node no longer carries it. The gain to that node is then 5.46 at 0.5 GHz, 5.50 at 4 GHz and 4.81 at 12 GHz in the same run, within 10% of its mean over the band.
