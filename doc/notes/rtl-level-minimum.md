# 24 dB failure decided on dLev

Training failed the 24 dB channel when the decoded rP after the tap search was under a minimum of 45 mV. rP is decoded through the detector's law scaled by its reference, and the window accepts a reference that reads anywhere from 0.5 to 2 times its due. A reference at half its due at tt (`+reference_scale=0.5`) raised the 24 dB channel's rP from 37.6 to 50.0 mV, so that channel trained and locked. At ff the same reference gave 49.4 mV. The margin of the old minimum was about 20 % on either side, which a reference off by a factor under 2 takes up.

The decision now rests on dLev, because the error slicers measure it against the threshold string and the detector's law does not enter it. When the settle state ends, after the loop has run at the found phase, training fails with cause 4 if the threshold code (lad_th) is under the level minimum in MINIMUM[13:8]. Only then does trained rise, and the lock check follows as before. A 24 dB channel therefore never shows trained. The rP check stays as a floor for a dead detector or channel (cause 5), with MINIMUM[7:0] in 1/2 mV and a reset value of 32 (16 mV).

## Settled threshold codes

The code is the one checked at the end of the settle state, read from the model's trace. Every figure comes from the model (`build/rtl4/model/Vmodel_top +params=P +channel=C +bits=20000 +eye=1 +seed=1..8`), with tests/cases/model_tt.params and the ss and ff params files of the schematic characterisation. The assumed noise is 1 mV rms at the slicer input, 0.5 ps rms jitter and 0.5 mV rms on each comparator decision.

| Corner | Threshold step (mV) | 24 dB | Long (14 dB) | Short |
|---|---|---|---|---|
| tt | 5.78 | 6 to 7 | 18 to 19 | 30 to 32 |
| ss | 5.00 | 7 to 8 | 17 to 19 | 38 to 40 |
| ff | 6.59 | 5 to 6 | 14 to 15 | 24 to 27 |

The level minimum resets to 11. The 24 dB channel's largest code (8, at ss) lies 3 codes under it, and the long channel's smallest code (14, at ff) would have to fall by 4 codes to fail. In millivolts both channels settle at about the same level at every corner (24 dB 33 to 41 mV, long 85 to 110 mV), and the minimum of 11 codes stands for 55 mV at ss, 64 mV at tt and 72 mV at ff.

With `+reference_scale=0.5` and the same seeds, rP of the 24 dB channel reads 48.4 to 50.0 mV at tt and 48.5 to 49.4 mV at ff, above the old minimum, while its threshold code stays at 6 to 7 (tt), 6 to 8 (ss) and 4 to 6 (ff). It fails with cause 4 on every seed at every corner. The long channel settles at 13 to 19 and trains on every seed. The change moves no trained code. The same 72 runs on the build before it (`build/rtl3/model/Vmodel_top`) gave the same taps, rP, interpolator codes, eyes and lock times on every run. At tt the long channel trains to −1/−4 on 7 seeds with a model eye of 173.0 mVppd and locks in 10.9 to 11.7 µs, and every run that locked counted 20000 bits with no errors.

## An rP minimum between the channels, tried

An rP minimum of 45.0 mV (MINIMUM[7:0] = 90) lies between the 24 dB channel's trained rP (37.6 mV at most, tt) and the 14 dB channel's (52.9 mV at least, ss) over seeds 1 to 8 at tt, ss and ff, and was tried with the level minimum kept as a second check. In the clean-clone CI run (`signoff run`, lane bench at ss with cwire = 0.3 fF) the long channel then failed training with cause 5, because with every wire load doubled the detector's law at ss reads lower and the long channel's rP decodes to 43.1 mV, so the lane had no codes to run with. With the rP minimum at 16 mV the same parameter file trains the long channel (threshold code 17, model eye 136.9 mVppd) and fails the 24 dB channel on the level minimum (code 8). The rP minimum stays at 16 mV.
