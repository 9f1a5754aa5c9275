# vref cannot be made supply-independent in the bias cell

The bias cell's vref is a 2-fin diode at about 10 uA, mirrored from the reference current that the 21 kOhm resistor takes from the supply. That current is (vdd − vgs)/R, so vref follows the supply by about 0.2 V/V. Receiver slice architecture (Blocks, bias) asks for vref within ±2% over corners and supply. Five revisions of the vref branch were tried, and none of them meets it, so the cell is kept as it was.

The figures below are operating points of the schematic at five conditions (tt 25 C, ss 100 C, ff 0 C, tt 0 C and tt 100 C), each at 0.665, 0.70 and 0.735 V, with the corner's rscale and cscale. They were run on edited copies of the bias cell's netlist in a scratch folder, which were not kept. The errors are against the 346 mV that the ladder's table assumes.

## The cell as it stands

| Condition | vref at 0.665 V (V) | at 0.70 V (V) | at 0.735 V (V) | Worst error (%) |
|---|---|---|---|---|
| tt 25 C | 0.3387 | 0.3458 | 0.3529 | −2.10 |
| ss 100 C | 0.3416 | 0.3496 | 0.3575 | +3.33 |
| ff 0 C | 0.3340 | 0.3408 | 0.3475 | −3.48 |
| tt 0 C | 0.3409 | 0.3478 | 0.3546 | +2.48 |
| tt 100 C | 0.3316 | 0.3394 | 0.3472 | −4.17 |

The worst case is −4.17% at tt 100 C and 0.665 V. The cell takes at most 146 uW (ff, 0.735 V).

The other outputs were printed with every attempt. None of the attempts touched their branches, and vbn_ctle, vbn_pi and vbn_pk stayed equal to four digits in every run.

| Condition | vbn at 0.665 V (V) | at 0.70 V (V) | at 0.735 V (V) |
|---|---|---|---|
| tt 25 C | 0.4731 | 0.4905 | 0.5082 |
| ss 100 C | 0.4919 | 0.5117 | 0.5315 |
| ff 0 C | 0.4600 | 0.4763 | 0.4928 |
| tt 0 C | 0.4693 | 0.4862 | 0.5033 |
| tt 100 C | 0.4825 | 0.5017 | 0.5209 |

## Attempts

| Attempt | vref branch | Supply slope at tt (V/V) | Worst error (%) |
|---|---|---|---|
| 1 | Self-biased core (2-fin diode, 16-fin device over 7 kOhm, 4-fin PMOS mirror) feeding a 2-fin diode | 0.137 | +21.1 (ss, 0.735 V) |
| 2 | The same core with every device split into two or three in series, for output resistance | 0.31 to 0.37 | +29.0 to +33.8 (ss, 0.735 V) |
| 3 | Present branch less a current of (vdd − 2 vgs)/46 kOhm mirrored off the vref node | 0.136 | −11.4 (tt 100 C, 0.665 V) |
| 4 | Core less the subtracted current, 108 points (vref diode 1 to 4 fins, core resistor 5 to 10 kOhm, subtracted current 1 to 3 fins over 30 to 70 kOhm) | down to −0.03 | ±2.78 about its own mean at best, which was 0.28 V |
| 5 | Resistor values fitted by a Nelder-Mead search on the worst error against 346 mV, with a resistor added in the vref diode's drain | 0.10 to 0.21 | 3.78 (present branch), 4.58 (core with a 1-fin share of the present mirror), 5.52 (core and subtracted current), 5.86 to 6.34 (core alone) |

The core's own current moved by 0.78 per volt of supply (9.94 uA at 0.705 V, 7.7 uA/V), because at l = 21 nm its non-diode devices lose most of their output resistance, and there is no headroom for cascodes at 0.665 V. Stacking devices in series only raised the gate voltages and pushed the mirror out of saturation. The subtracted current does cancel the supply slope, as attempt 4 shows, but it leaves the process spread, and every search that was free to drop it did so.

## Cause

A diode's gate voltage at a fixed current density moves with the process corner by far more than ±2% of 346 mV. A 1-fin nmos_lvt diode gave the following (schematic, operating point).

| Current per fin | ss 100 C against tt 100 C (mV) | ff 0 C against tt 0 C (mV) |
|---|---|---|
| 0.25 uA | +16.0 | −11.5 |
| 1 uA | +18.0 | −13.0 |
| 5 uA | +25.9 | −19.0 |

The allowance is ±6.9 mV. The present cell meets its corners at 0.70 V only because its current falls at ss (rscale 1.15, and vgs of the reference diode rises), by about 16%. That same (vdd − vgs)/R term is what makes vref follow the supply. A supply-independent current (self-biased core, vgs/R or a difference of two such currents) either does not fall at ss or rises there, so removing the supply slope brings back the process spread. A vref that meets ±2% over corners and supply needs a reference whose process term cancels, such as a bandgap, and the kit's low-threshold MOS devices alone did not give one here.

## What stays open

The reference amplitude misses its ±2% at the supply's ends by the errors above (Ladder reference amplitudes). The bias cell is unchanged, so the CTLE, the interpolator and the detector keep their bias currents.
