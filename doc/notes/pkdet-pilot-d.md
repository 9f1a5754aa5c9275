# Pilot D reads low against pilot P

At tt the law (`make pkdet-law`, schematic, zero-drift solve) reads pilot D at 20 mV peak in range 0 as 34.2 mV above the idle hold with positive polarity and 44.6 mV with negative polarity, against 51.3 mV for pilot P. Decoded with the pilot P table, pilot D reads 16% and 6% low, and at 40 mV the deficit is 17% and 6% (123.2 and 140.4 against 148.8 mV). The cause is the bandwidth of the three gain stages, whose gain falls to 0.6 of its DC value at 8 GHz. Pilot D puts its two symbols in adjacent UI, so the response of the chain to the first symbol is still decaying when the second one peaks, and pilot P has 15 idle UI between its symbols.

Three attempts to widen the chain by raising the current of the second and third stages at the same drop across their loads (up to 6 and 8 tail fins, 32 and 48 input fins) gave 0.46 to 0.55 of the DC gain at 8 GHz in an ac run at tt, because the gain per stage fell with the current density. This is not fixed. It needs a chain bandwidth near 15 GHz at the same gain, for example a fourth stage with smaller loads, and it makes pkdet_error and the P and D comparison of the design review fail until then.
