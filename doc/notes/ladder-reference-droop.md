# Reference droop with the detector's generator

Each reference pulse connects one of the detector's tap nodes, which rests at rfm, to rfp or rfn. The charge that moves the node by half the amplitude comes from the 2 pF reserve capacitor on that output, so rfp falls and rfn rises, and rfp − rfn shrinks until the reference buffer restores it between pulses. Pilot D's −1 followed at once by +1 swings the node by the whole amplitude, so its droop is about twice pilot P's.

The droop was run with two versions of the detector cell, first with the reference figures (`python -m laokeen.ladder reference --corner all --seeds 20 --droop --record doc/ladder_reference.md`, detector as merged from main at 20:32 UTC) and then alone (`python -m laokeen.ladder droop --corner all --record doc/ladder_reference.md`, detector as merged at 21:29 UTC, whose select switches grew from 6 to 8 fins). Both are schematic runs. The figures are the worst changes of rfp − rfn, in percent of its static value.

| Pattern, rf code | tt, first | ss, first | ff, first | tt, revised | ss, revised | ff, revised |
|---|---|---|---|---|---|---|
| pilot P, 8 | −0.95 | −0.82 | −0.87 | −0.79 | −0.82 | −0.86 |
| pilot P, 15 | −0.78 | −0.81 | −0.84 | −0.77 | −0.81 | −0.84 |
| pilot D, 8 | −1.59 | −1.46 | −1.78 | −1.59 | −1.53 | −1.77 |
| pilot D, 15 | −1.61 | −1.48 | −1.73 | −1.61 | −1.54 | −1.73 |

The record holds the revised detector's droop. Its settling row still comes from the first detector's switches, because the reference run was not repeated.

The droop repeats from the second period on, within 0.02 mV at code 15 (tt, six periods), so three periods are run. The pilot P figures imply about 16 fF on each tap node, mostly the junctions of the six 12-fin reference switches.

Receiver slice architecture (Budgets, the detector) gives the reference amplitude 2% with vref and its droop together. Pilot D's droop alone takes about three quarters of it, and vref's own error (−4.17% to +3.33%, vref cannot be made supply-independent in the bias cell) already exceeds it. Doubling the reserve capacitors to 4 pF each would halve the droop, and smaller reference switches in the detector would lower it further. Neither change was made or simulated here. The droop is nearly the same at both codes and all corners, so a fixed correction of the reference table is also possible, but it is not applied.
