# Interpolator bench step and hold

The `pi` bench steps the code from 0 to 63 and back to 0 in one transient, one code at a time, and reads the delay of the last rising edge of ck before each code change. The first hold was two periods (250 ps) with 2 ps steps, which took 100 CPU seconds at ss but read 4.37° of INL against 2.97° with a hold of eight periods. The interpolator output itself settles within one period of a code change. The clock buffer's delay does not, because its AC-coupled, self-biased input stage shifts its operating point with the CML swing, which changes from code to code, and then settles with a time constant of about 0.4 ns at ss. Right after a quadrant boundary a two-period hold read a code's phase up to 0.9 ps away from its settled value.

The hold is now four periods (500 ps), with 4 ps steps. The table compares the step and the hold at ss, all from the schematic, from standalone runs of `python -m laokeen.pibench --corner ss --step S --hold H`. These runs used the slicer cell of the lane's results as part of the clock load. The CPU times were taken while other simulations shared the machine.

| Step | Hold (periods) | INL (°) | Largest step (°) | Smallest step (°) | CPU (s) |
|---|---|---|---|---|---|
| 1 ps | 2 | 4.40 | 8.66 | 3.39 | 188 |
| 2 ps | 2 | 4.37 | 8.70 | 3.42 | 100 |
| 4 ps | 2 | 4.41 | 8.79 | 3.36 | 70 |
| 1 ps | 4 | 3.13 | 7.29 | 4.56 | 433 |
| 2 ps | 4 | 3.13 | 7.27 | 4.56 | 198 |
| 4 ps | 4 | 3.10 | 7.23 | 4.45 | 117 |
| 4 ps | 6 | 2.98 | 7.16 | 4.46 | 169 |
| 2 ps | 8 | 2.97 | 7.11 | 4.59 | 357 |

Against 1 ps at the same hold, the 4 ps step moves the INL by 0.03°, the largest step by 0.07° and the smallest by 0.11°. It delays every code by 0.37 ps in common, which no figure sees, and any one code by at most 0.11 ps (0.3°) more or less. Against 2 ps with a hold of eight periods, the chosen setting reads the INL 0.13° high and the largest step 0.12° high, and no code's phase differs by more than 0.13 ps (0.4°) beyond the common shift. No setting in the table shows a reversal. The bench also prints `code0_repeat_deg`, code 0 read after code 63 against code 0 read after start-up. It is about 0.7° with the four-period hold and 0.14° with eight, a lag common to every code that moves no figure.

Runs of the bench by `signoff sim` took 110 to 156 CPU seconds per corner, depending on the slicer cell in the clock load and on how busy the machine was, so the aim of two CPU minutes per corner is met only at some corners. A shorter hold would save CPU only by reading the buffer before it settles.

The lane's own interpolator sweep reads each code 250 ps after a four-code step, so it meets the same settling. That was not measured here.
