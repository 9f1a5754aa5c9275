# Pilot D correction in the tap search

The detector reads pilot D lower than pilot P at the same peak, because the detector chain's own bandwidth adds a post-cursor to the −1, +1 pair. The schematic characterisation at tt (range 0, polarity 0) reads pilot D at 20 mV like pilot P at 16.97 mV, and at 40 mV like pilot P at 34.7 mV. The tap search compared raw reading codes, so rD+ and rD− read low, e1 and e−1 read high, and the search pushed both taps too far negative. On the model with tests/cases/model_tt.params, the long channel trained to pre −2/32 and post −7/32 with a model eye of 133.3 mVppd (`build/rtl2/before/model/Vmodel_top +channel=long +eye=1 +bits=2000 +seed=1`, the same taps and eye for seeds 1 to 8).

The search now decodes both readings of a difference through pilot P's tt law of their range and polarity and multiplies pilot D's decoded peak by a factor before the comparison. The positive peak (polarity 0) takes kD+ = 1 + n+/32 and the negative peak (polarity 1) takes kD− = 1 + n−/32. The values n+ and n− are held in READING[11:8] and READING[15:12] and reset to 5 and 2 (kD+ = 1.156, kD− = 1.0625).

The two polarities need their own factors because the negative peak of pilot D is its first symbol, which no other symbol precedes, and it reads higher than the positive peak that follows it. In the laws of the params files of tt, ss and ff (ranges 0 and 1, peaks of 20 and 40 mV), pilot D reads like pilot P at 0.82 to 0.90 of its peak in polarity 0 and at 0.88 to 0.96 in polarity 1. A first version used one factor, 1 + 5/32, for both. It trained the long channel at tt to pre 0 and post −6/32 with a model eye of 160.0 mVppd on 7 of seeds 1 to 8 (`build/rtl2/model/Vmodel_top`, same plusargs), and the pre search ended at 0 with its limit bit set on the short and long channels. With the two factors the long channel at tt trains to pre −1/32 and post −4/32 with a model eye of 173.0 mVppd on 7 of seeds 1 to 8, and to pre −2/32 and post −3/32 with 170.9 mVppd on seed 2 (`build/rtl3/model/Vmodel_top +params=tests/cases/model_tt.params +channel=long +eye=1 +bits=2000`). Every run counted 2000 bits with no errors.

At ff pilot D's polarity 1 sits at the top of that spread, so kD− still over-corrects there. The pre search ends at 0 with its limit bit on the long channel for seeds 1, 2 and 6 of 1 to 8, and on the short channel at ss and ff for every seed (same binary and plusargs with build/char/ss/params.txt and build/char/ff/params.txt).

The logic bench's tap-limit cases were raised to match. With the pre tap now at −1/32 on the long channel, a post echo of 0.4 no longer asks for more than −11/32 once the post is checked again (post −10/32 and no limit bit, seeds 1 to 5). The post_at_minus_limit case therefore uses a post echo of 0.5, which trains to −11/32 with the limit bit, as does 0.45 (seed 1). The pre_at_limit case uses a pre echo of 0.3.
