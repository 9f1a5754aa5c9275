# Threshold reach at X3

At X3 (ss devices, 0.665 V, 100 °C, resistors and capacitors −15%) the threshold string's top code gives 2·(vdd − mid) = 257 mV, and the error slicer tripped at 260 mV in the crossed-corners run, against the 280 mV that the plan asks for. The 280 mV comes from the short trace's trained +1 level at the nominal corners (159 to 225 mV). At X3 the CTLE has its lowest gain and boost (−2.51 dB at DC, 4.59 dB of boost), so the short trace's +1 level is far lower there, and the reach is not short.

The blocks were characterised at X3 with `python -m laokeen.characterise`, given an X3 header from `laokeen.corners.header` in place of signoff's (217 CPU s, schematic). The model with those parameters then trained on the short channel with `build/model/Vmodel_top +params=P +channel=short +bits=20000 +eye=1 +seed=1..8 +trace=T` (0.4 CPU s a run). Every run trained and locked in 11.0 to 11.1 µs with no error in 20000 bits, the assumed noise being 1 mV rms at the slicer input, 0.5 ps rms of jitter and 0.5 mV rms on each comparator decision.

| Figure | Value at X3 | Source |
|---|---|---|
| mid (V) | 0.5363 | characterisation, schematic |
| Threshold step (mV) | 4.085 | same |
| Top code, 2·(vdd − mid) (mV) | 257.4 | same |
| Short channel zero-tap h0 and h1/h0 | 153.2 mV, −0.095 | same, pulse |
| Taps found, pre and post (32nds) | 0, +5 on 5 seeds and 0, +6 on 3 | model, 8 seeds |
| +1 level at those taps (mV) | 129.2 (post +5) and 124.4 (post +6) | pulse and cursors of the characterisation |
| Threshold code after training, lowest to highest over 8 seeds | 26 to 32 (106 to 131 mV) | model trace |
| Model eye on the short channel (mVppd) | 193.5 to 214.1 | model |

dLev therefore settles 31 codes (127 mV) below the top code. The loop needs above the +1 level only its sign-sign dither of one code and the error slicer's offset (12 mV at the specification's limit, three codes), which puts the need near 150 mV. Even the untrained pulse, whose largest +1 sample is h0 plus the sum of its other cursors (about 172 mV), stays 85 mV under the reach. The crossing's reach of 257 to 260 mV meets what X3 needs with more than 100 mV to spare, and the string and its table are left as they are.
