# Training at ff with doubled wire load

`signoff sim signoff/rx.toml lane --corner ff` runs the doubled-wire variant at ff as well, although the doubled-wire rows name ss alone. At ff with cwire 0.3 fF the lane stopped before its transient, because the model did not train on the params characterised at that load (trained 0, locked 0, fail 1). The lane at ff with the nominal wire load trained, locked and passed every row in the same run.

STATUS read 6308: fail cause 4, the +1 level under the level minimum, raised in Settle. The trace of the model run (`+trace`, seed 1) shows why. In Settle the threshold code that follows the +1 level dithers between 10 and 12 at ff with doubled wire load, against 11 and 12 with the nominal load, and the level minimum is 11 codes, so the verdict depends on where the dither stands when Settle ends. The detector's law at the doubled load reads a 50 mV pilot P as 82.1 mV against 95.4 mV, so rP was read in range 0 at code 62 instead of range 1 at code 45, but it decoded to 85.3 mV against 86.6 mV and set no fail. The scan also settled near interpolator code 4 instead of 40, about one UI away.

| Params (lane bench at ff) | Seeds trained, of 10 | Interpolator codes at the end |
|---|---|---|
| nominal wire load | 10 | 38 to 40 |
| cwire 0.3 fF | 7 | 1 to 6, and 36 for seed 2 |

The seeds were run on the model alone (`build/model/Vmodel_top +params=... +channel=long +eye=1 +bits=2000 +seed=N`, N = 1 to 10) with the params that each lane run wrote. The long channel's +1 level at ff lies within one code of the level minimum, so the minimum, which is set to fail the 24 dB channel, leaves the long channel almost no margin at ff. Nothing was changed, because the level minimum belongs to the logic and no signoff row runs at ff with doubled wire load.
