# Slow temperature

This file is written by `make slow-temp` (python/laokeen/slowtemp.py) and is not edited by hand.

An eleven-stage ring oscillator of 2-fin inverters (benches/ring_temp.sp) was simulated with the ss models at 0.665 V, schematic, at both ends of the temperature range.

| Temperature | Period (ps) |
|---|---|
| 0 C | 208.45 |
| 100 C | 227.28 |

The slower end is 100 C, so the slow corner keeps its temperature there.
