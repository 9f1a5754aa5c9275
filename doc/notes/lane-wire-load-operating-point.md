# Lane operating point at ss with doubled wire load

The lane at ss with every wire load doubled (cwire 0.3 fF) stopped before its transient (`signoff sim signoff/rx.toml lane --corner ss`, schematic). Its characterisation and the model's training had run, and the lane deck's operating point failed: source stepping failed, the transient fallback stopped with "timestep too small" at the channel's first node (`xch.xp.n0`), and every node came out as NaN. The same deck with the nominal wire load converged by source stepping in the same run, and so did every other deck of both runs. The failure was not the front end's fallback with the pads at 0.32 V, because the fallback found no point at all.

The lane deck holds ck and ckb at opposite rails with `.ic` (design note on the lane's operating point). A `.op` of the same failing deck, which does not hold them, converged by source stepping in 20 CPU s with the pads at 0.570 V, the termination's divider at 0.665 V. A nodeset of the pads at that divider did not help, and neither did a nodeset of ck and ckb in place of the `.ic`. Source stepping gives each step at most `itl2` Newton iterations (50 by default) and shrinks the step after a failure, and with 200 iterations the held deck converged in 23 CPU s, with the pads at 0.570 V, the CTLE outputs at 0.507 V and ck and ckb at 0 and 0.665 V.

The lane deck now sets `.option itl2=200`. The option acts only on the operating point. At ss with the nominal wire load, the point found with it matched the one found without it within 0.11 mV on every one of 4698 node voltages (a 4 ps transient of the ss run's deck with and without the option).

| Run, schematic | Errors | Bits | Eye height (mVppd) | Eye width (UI) | Model against transistors (%) |
|---|---|---|---|---|---|
| ss, nominal wire, without the option | 0 | 144 | 147.856 | 0.841983 | 5.32 |
| ss, nominal wire, with the option | 0 | 144 | 147.856 | 0.841983 | 5.32 |
| ss, cwire 0.3 fF, with the option | 0 | 144 | 147.385 | 0.841867 | 5.34 |

Every row came from `signoff sim signoff/rx.toml lane --corner ss`, the first before the change and the others after it. The nominal lane's figures are equal to the last digit printed, so the option moved none of them.

At ff the lane with the option (`python -m laokeen.lane --corner ff`, outside signoff) printed the same figures to the last digit as the signoff run at ff without it: no error in 144 bits, 119.701 mVppd, 0.833045 UI and 0.355421 pJ/bit.
