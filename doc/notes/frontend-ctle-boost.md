# CTLE boost low at the slow corner

With 300 ohm and 400 fF between the sources (zero near 1.3 GHz) the 8 GHz boost was 7.9 dB at tt and ff but 6.9 dB at ss. The tail current is 27% lower at ss and the input pair runs at 100 C, so gm times the degeneration resistor falls and the high-frequency shelf falls with it. The zero was raised to about 1.9 GHz (325 ohm, 260 fF), so the larger RC at ss lifts the 8 GHz gain back and the smaller RC at ff offsets the higher gm there. The cost is that the boost now follows RC on its own. At tt, scaling the capacitor alone by 0.7 and 1.3 gives 5.7 and 7.4 dB, so the corner result relies on R and C spreading with process as the corner headers define them.
