# Revised slicer

The slicer is a resistor-loaded preamplifier ahead of a StrongARM and the NAND SR latch of the first slicer. The preamplifier has two NMOS pairs of 160-fin devices on two tails: pair A compares inp with thp and pair B compares thn with inn, and both drive the same 1.1 kΩ loads (an, ap). The tails are 32-fin mirrors of a 4-fin diode that takes about 20 µA from vdd through 21 kΩ inside the cell, so no bias port is added. A 1.8 fF capacitor from each input to the opposite preamplifier output cancels most of the Miller share of the input devices. The StrongARM has a 96-fin input pair on a 32-fin clocked tail. The ports and the decision sense are unchanged: the slicer evaluates while clk is high, and q is high when (inp − inn) − (thp − thn) > 0.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Data slicer offset, 3 sigma with the mean (mV) | 10.91 | 11.01 | 10.75 | offset bench, 20 seeds |
| Error slicer offset about the ladder's mid code (mV) | 11.34 | 12.37 | 10.23 | offset bench, 20 seeds |
| Error slicer offset about the ladder's top code (mV) | 11.34 | 12.83 | 10.38 | offset bench, 20 seeds |
| Preamplifier gain | 2.20 | 1.70 | 2.53 | operating point and ac, clock low |
| Preamplifier bandwidth (GHz) | 8.4 | 7.3 | 10.0 | same run |
| Differential input capacitance per side (fF) | 4.96 | 4.33 | 5.92 | same run, at 1 GHz |
| Input capacitance per side, one input stepped (fF) | 4.47 | | | `benches/slicer_cap.sp` |
| Power at 8 GHz, one slicer (µW) | 320 | 259 | 411 | `benches/slicer_figures.sp` |
| Clock-to-q at ±5 mV after ±5 mV (ps) | 37.2 | 51.7 | 28.5 | `benches/slicer_figures.sp` |
| Clock-to-q at ±100 mV (ps) | 33.2 | 46.3 | 25.4 | `benches/slicer_figures.sp` |
| Clock-to-q at ±5 mV after ±50 mV (ps) | 45.4 | 68.5 | | `benches/slicer_tran.sp` |
| Clock pin charge per cycle over vdd (fF) | 4.19 | 2.85 | | `benches/slicer_tran.sp` |
| Differential kickback at the input behind 190 Ω (mV) | 0.05 | 0.06 | 0.12 | `benches/slicer_figures.sp` |
| Common-mode kickback at the input behind 190 Ω (mV) | 2.2 | 1.7 | 2.5 | `benches/slicer_figures.sp` |

Every figure comes from the schematic. The offsets come from `python -m laokeen.offset` at ss and ff and from the first batch of `make offset-sweep` at tt (the same 20 seeds), where the 3 sigma figure is |mean| + 3·sigma and the data slicer's offset counts from zero. The ss and ff runs counted the data slicer from its nominal circuit, so their data figures were read again from the same decisions. Over 200 seeds at tt (the slicer offset sweep) the data slicer reads 8.50 mV (sigma 2.77 mV), and the error slicer 9.64 and 9.31 mV about the mid and top codes. `signoff sim` of the offset bench at tt gave the same 10.91 and 11.34 mV. The other rows come from runs outside signoff: the ac rows at each corner's CTLE output common mode (0.518, 0.507 and 0.527 V), `benches/slicer_figures.sp` at 0.51 V, and `benches/slicer_tran.sp` at its own 0.45 V (data) and 0.5 V (error). The first slicer read 0.63 mV of differential and 5.0 mV of common-mode kickback in `benches/slicer_figures.sp` at tt, and 1.76 fF of clock pin charge.

The preamplifier's pole at 7.3 GHz at ss adds a post-cursor that the lane absorbs. The lane at ss (`signoff sim signoff/rx.toml lane --corner ss`) made no error in 264 bits with an eye of 151.0 mVppd and 0.842 UI, against 140.7 mVppd and 0.844 UI with the first slicer, and its four slicers drew 1.016 mW. Its run with doubled wire load stopped in the interpolator sweep, which found no full clock edge, and a sweep of two codes at ss with doubled wire stopped the same way with the first slicer as the clock load.
