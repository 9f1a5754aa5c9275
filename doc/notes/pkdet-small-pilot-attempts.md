# Small pilot at ss, recorded attempts

A 40 mVppd pilot (20 mV peak) must read within 10% at ss. The three attempts recorded for the detector's reading error each changed the gain chain to raise its gain at ss, so they are also the attempts at this case. The table takes the figure of each that bears on a 20 mV pilot P in range 0 at ss from the design notes on the detector's gain collapse at ss and on the reading error at ss. All of them come from the schematic, by the zero-drift solve of the law script, without mismatch unless stated.

| Attempt | Change | Hold above idle, 20 mV pilot, ss (tt) | Reference at ss (tt) | Decoded 20 mV pilot at ss | Why it failed |
|---|---|---|---|---|---|
| 1 | Gain-stage tails mirrored from vbn | 7.2 mV (51.3 mV) | 1.2 mV (49.7 mV) | not decoded, under 18 mV (below) | chain gain 5.2 at DC and 2.8 at 8 GHz at ss, against 9.7 and 5.8 at tt |
| 2, committed | Tails from a constant-gm core, lower loads | 13.8 mV (44.7 mV) | 2.7 mV (43.7 mV) | 12.1 mV (−39.5%), the reference refused | the pilot still sits on the foot of the law at ss, and the pkdet bench at ss reads every seed up to 100% low |
| 3, not kept | A fourth stage, source peaking, a faster reference window and a 16-fin reference driver | 46.3 mV (104.5 mV) | 52.9 mV (112.2 mV) | 20.04 mV (+0.2%) with the reference, 12.5 mV (−37.5%) without | under mismatch at tt (five seeds) a 20 mV pilot decodes from −26% to +195%, because the added DC gain amplifies the stages' offsets |

Attempt 1's reading was not decoded, and its netlist is no longer in the project, so no run can add the figure. A bound serves instead. Its reference reads 1.2 mV at ss, which the reference window refuses, so the bare tt law decodes the reading. That law passes through 51.3 mV at 20 mV and 174.1 mV at 50 mV, so its slope above 20 mV averages 4.1 mV per mV, and a rectifier's law is no steeper below 20 mV than above. The tt law therefore reads at least 43 mV at 18 mV, and a hold of 7.2 mV decodes to less than 18 mV, which is more than 10% low.

Attempt 3's netlist was not kept either, so its ss figure under mismatch cannot be run. Its reading fails by over 10% under mismatch at tt already, and the cause (offsets of the gain stages amplified at DC) does not shrink at ss.

Each attempt is a change to the gain chain, a run that measured the 20 mV pilot at ss, and a reason why the reading is not within 10%. These are the three recorded attempts of this case, which is therefore out of reach with the detector's present architecture. The next step named in the reading-error note (a chain with little gain at DC and the same gain at 8 GHz, on a bias core that mismatch does not move) would serve both cases.
