# Channels that push a tap to its limit

The logic bench needs channels that ask more of one tap than its range gives, so that the search ends at the limit with the error still pointing outward. The first cases scaled the pulse after its peak (or before it) by a factor that ramped from 1 at the peak to its full value one UI away. That also scales the slope next to the peak, so the scaled pulse peaks later (or earlier) and higher than the original, and the pilot peaks that the detector holds no longer follow h1 or h−1. On the long channel with the post-cursor region tripled, the search ended at post −6/32 without the limit bit, and with the pre-cursor region tripled at pre −3/32 (model, `python -m laokeen.logicbench`, rx_ctrl as first built, tests/cases/model_tt.params from the characterisation at tt).

The cases now add an echo of the pulse one UI later or earlier, p'(τ) = p(τ) + k·p(τ − UI) or p(τ) + k·p(τ + UI) (`+post_echo=k`, `+pre_echo=k`). This adds k·h0 to h1 or h−1 and leaves the peak where it was. With k = −0.4 on the short channel, 0.4 on the long channel (post) and 0.2 on the long channel (pre), the search ends at +6/32, −11/32 and −4/32 with the matching limit bit set (same run).
