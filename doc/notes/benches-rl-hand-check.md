# Return loss against a hand estimate

The `rl` bench was checked once against a hand estimate at each corner. Each side of the input is taken as its termination resistor to an AC ground in parallel with a capacitance, against 50 Ω per side. The bench's own impedance at 8 GHz gives that capacitance: at tt, 78.2 − j41.8 Ω differential is 100.6 Ω in parallel with 212 fF per side, so the termination, the CTLE input and the wiring add 12 fF to the 200 fF pad. With 12 fF added at tt and ff and 10 fF at ss (the pad and wire capacitors scale with cscale, the CTLE's gate does not), the estimate is as follows.

| Corner | Per side | Hand estimate at 8 GHz (dB) | `rl` bench (dB) |
|---|---|---|---|
| tt | 50 Ω, 212 fF | 11.79 | 11.77 |
| ss | 57.5 Ω, 240 fF | 10.06 | 10.03 |
| ff | 42.5 Ω, 182 fF | 13.13 | 13.14 |

The bench figures come from the schematic, from standalone runs of `python -m laokeen.rlbench --corner NAME` on the front end with the slicer cell of the lane's results and no detector. The worst point of the band is 8 GHz at every corner, and holding the slicer clocks high instead of low moves the figure by less than 0.02 dB. Each further 10 fF per side costs about 0.3 dB at ss, so the 8 dB limit leaves room for about 75 fF more per side at that corner.
