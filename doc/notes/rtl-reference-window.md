# Reference refused outside its window

At ss the detector's reference reads 2.26 mV above idle in the params file of the ss characterisation, on the foot of its law, against 42.8 mV at tt and 67.0 mV at ff. In the model it reads one code above its baseline in polarity 0 and at the baseline in polarity 1. A reference that low puts the scale near 6.6, so every decoded reading would be far too high. The previous logic refused that reference and failed training with cause 4 in the reference state, on the short and long channels alike (`build/rtl2/model/Vmodel_top +params=build/char/ss/params.txt +channel=long +bits=2000 +seed=1`, status 0x0624).

The decode now refuses a reference that reads at or below its baseline, at the top code, or with a scale outside 0.5 to 2.0. A refused reference sets the scale of its own polarity to 1, so that polarity is decoded with the bare tt law, and STATUS[13] is set. Training goes on, because the tap search compares only readings of one range and polarity and the scale moves only rP and the registers of decoded peaks. Fail cause 4 was left unused here and now stands for a dLev under its minimum (see the note 24 dB failure decided on dLev). A baseline at the top code still fails training (cause 3), as the logic's own extension of the rule for the bottom code.

With the window the model trains and locks at ss with STATUS[13] set. The long channel trains to pre −2/32 and post −7/32 with rP 53.9 mV and a model eye of 133.9 mVppd, with no errors in 20000 bits (`build/rtl3/model/Vmodel_top +params=build/char/ss/params.txt +channel=long +bits=20000 +eye=1 +seed=1`). The 24 dB channel fails on the rP minimum with rP 21.4 mV, as it must.

The rP minimum was then set to 720 (45.0 mV in 1/16 mV). Over seeds 1 to 8 of the same binary at tt, ss and ff (tests/cases/model_tt.params and the ss and ff params files, 2000 bits each), the 24 dB channel trains to at most 37.6 mV (tt) and the long channel to at least 52.9 mV (ss, seed 5, reference refused). The minimum has since become a floor of 16 mV, because a reference inside the window can lift the 24 dB channel's rP over 45 mV.
