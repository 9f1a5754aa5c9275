# CTLE power over budget at the fast corner

A tail of 2.08 mA at tt drew 2.07 mW at ff, over the 2.0 mW budget, because the reference current rises with vdd and falls with rscale, so the tail grows by about 36% there. The tail was cut to 1.92 mA at tt and the load kept at 200 ohm, which gives 1.89 mW at ff and an output common mode of 0.51 V.
