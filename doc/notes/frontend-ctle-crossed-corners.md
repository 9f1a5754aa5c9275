# CTLE boost at the crossed corners

With the mirrored tail bias the 8 GHz boost leaves its 6 to 7 dB window at X1 (7.01 dB), X2 (5.35 dB), X3 (4.59 dB) and X4 (8.42 dB), and the output common mode reaches 0.536 V at X3, above the 0.52 V that the threshold string's top tap allows at 0.665 V (the crossings are defined in the crossed-corners record). The tail current follows the devices and the temperature, while the degeneration and the load follow rscale, so gm·R moves by a factor of about 2.4 between X3 and X4.

One attempt was made and is not kept in this release. A constant-gm core alone (a 1:2 or 1:4 pair with a resistor of the same kind) moved the boost by less than 0.5 dB at any crossing, because the core's own gm·R falls from 0.70 at X4 to 0.49 at X3 as its devices move between weak and moderate inversion, and the zero and both poles scale with rscale·cscale. The attempt therefore also doubled the tails to 108 fins, set the degeneration to 500 Ω and 650 fF with a 16-fin NMOS in triode across it, added 10 fF per output, and split each load into 208 Ω to vdd and 2.2 kΩ to ground so that the common mode follows the supply. The core's first start-up inverter leaked at X4 and skewed its branches 22% apart until it was made a stack of three 1-fin PMOS devices.

The table gives both designs at the seven corners, each figure from the schematic with the whole front end as load, from scratch runs of the lane's `ctle_ac`, `pulse` and `cursors` with a corner header from `laokeen.corners.header`, and an operating point for the power.

| Figure | Limit | Design | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|---|
| Boost at 8 GHz over DC (dB) | 6 to 7 | before | 6.68 | 6.22 | 6.19 | 7.01 | 5.35 | 4.59 | 8.42 |
| | | after | 6.75 | 6.49 | 6.58 | 6.70 | 6.36 | 5.99 | 6.67 |
| DC gain (dB) | −3 to 0 | before | −0.87 | −1.60 | −0.57 | −0.98 | −1.36 | −2.51 | −0.19 |
| | | after | −1.60 | −2.37 | −1.15 | −1.82 | −2.25 | −3.14 | −0.22 |
| Output common mode, mid (V) | 0.45 to 0.55, at most 0.52 at 0.665 V | before | 0.518 | 0.507 | 0.528 | 0.514 | 0.488 | 0.536 | 0.503 |
| | | after | 0.512 | 0.459 | 0.546 | 0.499 | 0.454 | 0.458 | 0.553 |
| CTLE power (mW) | at most 2.0 | before | 1.34 | 0.96 | 1.89 | 0.92 | 1.46 | 1.06 | 1.56 |
| | | after | 1.27 | 1.15 | 1.57 | 0.93 | 1.58 | 1.56 | 1.12 |
| Bias cell power (mW) | | before | 0.107 | 0.080 | 0.146 | 0.075 | 0.119 | 0.095 | 0.116 |
| | | after | 0.119 | 0.099 | 0.157 | 0.084 | 0.143 | 0.128 | 0.120 |
| Short channel h1/h0 | at least −0.23 | before | −0.183 | −0.133 | −0.175 | −0.173 | −0.131 | −0.096 | −0.216 |
| | | after | −0.107 | −0.041 | −0.156 | −0.044 | −0.123 | −0.107 | −0.058 |

The attempt held the boost at 5.99 to 6.75 dB, but missed the boost (5.99 dB) and the DC gain (−3.14 dB) at X3 and the common mode (0.553 V) at X4. It also cut the lane's eye at ss to 118.8 mVppd and 0.726 UI (`signoff sim`, lane bench, schematic, no error in 144 bits), against 150.3 mVppd and 0.842 UI with the mirrored bias, and it under-equalised the short trace (h1/h0 of −0.04 at ss and X1). The mirrored bias is kept, and the crossings stay open in `signoff/pending`. A second attempt would raise the pair's current density to gain drop across the load without raising gm.
