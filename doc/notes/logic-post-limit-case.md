# Post echo of the post_at_minus_limit case

The post_at_minus_limit case of the logic bench adds an echo of the pulse one UI late (`+post_echo`) to the long channel, so that the tap search asks for more post-cursor than −11/32 and must end at the limit with STATUS[6] set. The echo was 0.4 until the search began comparing decoded peaks, with pilot D corrected by its kD factor. Since then the search settles the pre tap at −1/32 on the long channel, and at an echo of 0.4 its post comes to rest at −10/32, inside the range. The case then held no code at its limit and missed. The echo was raised to 0.5.

Every figure below comes from the model with tests/cases/model_tt.params (`build/rtl4/model/Vmodel_top +channel=long +post_echo=E +bits=100000 +eye=1 +seed=1..5`), with 1 mV rms noise, 0.5 ps rms jitter and 0.5 mV rms detector noise assumed.

| Post echo | Taps (pre/post) | STATUS[6] | Model eye (mVppd, UI) | Errors in 100000 bits |
|---|---|---|---|---|
| 0.40 | −1/−10 | 0 | 96.7, 0.749 | 0 |
| 0.45 | −1/−11 | 1 | 84.4, 0.681 | 0 |
| 0.50 | −1/−11 | 1 | 74.8, 0.666 | 0 |

Every seed of 1 to 5 gave the same row. At 0.4 the code found is also where the eye is best. A numpy sweep of the post code at pre −1/32 over the same pulse and echo, with the model's eye definition (`build/rtl4/echo_eye.py`, no noise), gives 96.8 mVppd at −9/32, 96.9 at −10/32 and 90.7 at −11/32. The case checks how the search ends at its limit, not the eye, so at 0.5 the trained −11/32 (74.7 mVppd in the sweep) lies below the sweep's best (76.0 at −9/32). 0.45 also reaches the limit on every seed, and 0.5 keeps a margin above it.
