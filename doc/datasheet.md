# laokeen receiver slice

laokeen receives 16 Gb/s NRZ (UI = 62.5 ps) from a backplane and delivers 8 data and 8 error bits at 2 GHz to the logic, `rx_ctrl`, which makes the last 1:2 to a 16-bit word at 1 GHz, trains the link partner's FIR and recovers the clock. The slice is half-rate. A fixed source-degenerated CTLE drives four slicers, two for data and two for errors, clocked on both edges of an 8 GHz clock from a current-mode phase interpolator. Each slicer is a resistor-loaded preamplifier ahead of a StrongARM. The data slicers decide against the data common mode, and the error slicers against a threshold from the ladder. A CMOS deserialiser brings the four 8 Gb/s streams down to 2 GHz. For training, a peak detector on the CTLE output, a comparator clocked at 1 GHz and the ladder's reading string digitise the pilot peaks. The design uses the ASAP7 low-threshold devices (`nmos_lvt`, `pmos_lvt`, l = 21 nm) at 0.7 V ±5% from 0 to 100 °C. Nothing is drawn, so every figure here comes from the schematic.

![Eye at the slicer input, long channel, typical corner](eye_long_tt.png)

The eye above is written by `make lane PLOT=doc/eye_long_tt.png` (python/laokeen/lane.py) from the typical-corner lane at the codes that `rx_ctrl` found on the model, and the channel plot below by `make doc/channel_loss.png` (python/laokeen/channel.py).

## Devices

Every device is placed with the project's symbols (`xschem/asap7/nfet.sym`, `pfet.sym`), which give it a junction area and perimeter per fin. The rule comes from the kit's design rules and model card. The contacted gate pitch is 54 nm (the standard-cell site width) and the gate is 21 nm long, so each fin's source or drain is 33 nm of fin between two gates, and the fin is 6.5 nm thick (`tfin`). Per fin, on each side:

| Parameter | Rule | Value per fin |
|---|---|---|
| asej, adej | tfin × (pitch − L) | 2.145e-16 m² |
| psej, pdej | 2 × (tfin + pitch − L) | 79 nm |

With the kit's default junction capacitances this puts about 9.2 fF on a 200-fin drain at 0.5 V (tt), against 2.3 fF with no junction. Mismatch benches add `delvtrand` to every device of the block, drawn from a fixed-seed normal with σ = 15 mV / √(nfin·m).

## Blocks

| Cell | Function | Ports | Design |
|---|---|---|---|
| rx_term | Termination and pad | padp padn vdd vss | 50 Ω per side to an on-chip common mode of 0.857·vdd (2.5 kΩ over 15 kΩ, 2 pF decoupling), 200 fF of pad and ESD capacitance per side |
| ctle | Fixed equaliser | inp inn outp outn vbn vdd vss | NMOS pair of 200 fins per side, split tails of 54 fins each (1.92 mA in all at tt), 190 Ω loads, 275 Ω and 330 fF between the sources (zero near 1.75 GHz) |
| bias | Reference currents | vbn_ctle vbn_pi vbn_pk vref en vdd vss | 22 µA from 21 kΩ into a 40-fin diode, mirrored to diode outputs that carry 20 µA per fin at tt, and vref of about 0.35 V |
| slicer | Data and error slicer | inp inn thp thn clk q qb vdd vss | Preamplifier of two 160-fin NMOS pairs on two 32-fin mirror tails with 1.1 kΩ loads, then a StrongARM with a 96-fin input pair on a 32-fin tail and a NAND SR latch |
| pkdet | Peak detector | inp inn ref dbl pol rng0 rng1 rst en vbn ck ckb refck rfp rfn rfm holdp holdn vdd vss | Input select through equal transmission gates, capacitive range divider, four AC-coupled stages on a constant-gm core, fast peak-hold (amplifier-driven follower with a feedforward capacitor, 0.1 mV/ps decay), amplifier-driven slow rectifier into 100 fF with auto-zero, and a reference generator clocked from ck |
| cmp | Detector comparator | inp inn thp thn clk q qb vdd vss | StrongARM with two 64-fin PMOS pairs on separate tails and a NOR latch, clocked at 1 GHz |
| ladder | Reading, threshold and reference strings | rd0…rd5 th0…th5 rf0…rf3 vref rdp rdn thp thn rfp rfn rfm mid vdd vss | 8 kΩ reading string under a buffer on vref, 20 kΩ threshold string centred on mid by a loop, 2 kΩ reference string under its own buffer on vref with 2 pF and 1 pF reserve capacitors |
| pi | Phase interpolator | ip in qp qn q0…q15 si sq outp outn vbn vdd vss | 16 units of 5 fins (about 100 µA each) steered between the I and Q pairs by switching mirror gates, a sign per axis, four 64-fin pairs with 220 Ω loads |
| clkbuf | CML to CMOS clock buffer | inp inn ck ckb vdd vss | Two chains of an AC-coupled (40 fF) inverter self-biased through 20 kΩ, then inverters of 3, 8 and 24 fins, with 1-fin keepers between the chains |
| latch | Deserialiser latch | d clk clkb q vdd vss | Transmission-gate latch with a clocked feedback gate, transparent while clk is high |
| div2 | Divide by two | clk clkb q qb qmb vdd vss | Dynamic master-slave divider, toggling on the falling edge of clk, no reset |
| deser_inv | Word-clock driver | a y vdd vss | 6-fin inverter |

The levels above the leaf cells are hand-written SPICE. `rx_afe` holds the termination, bias, CTLE, the four slicers and the training path (detector, comparator and ladder). The data slicers take their threshold from `mid`, the CTLE output common mode sensed through 20 kΩ per side, and the error slicers take `thp` and `thn` from the ladder. `rx_clk` holds the interpolator and the clock buffer. `rx_deser` retimes the odd streams on ck, splits each stream at 4 GHz (divider on ckb) and again at 2 GHz (divider on the 4 GHz clock), and drives `ck2g` from the 2 GHz divider's master. `rx_lane` joins the three with one supply pin for each energy group.

| rx_lane port | Direction | Function |
|---|---|---|
| padp, padn | in | Receiver pads, behind the off-chip coupling capacitors |
| ip, in, qp, qn | in | Quadrature 8 GHz bench clocks |
| q0 … q15, si, sq | in | Interpolator code, thermometer bits and axis signs (CMOS) |
| d0 … d7, e0 … e7 | out | Data and error bits, d0 the earliest in time |
| ck2g | out | 2 GHz word clock; d and e are stable from 165 ps before to 134 ps after its rising edge |
| en | in | Bias enable, high for on |
| pk_en, pk_rst, pk_pol, pk_rng0, pk_rng1, pk_ref, pk_dbl | in | Detector enable, reset and auto-zero, polarity, range, reference select and the reference in pilot D's pattern (CMOS) |
| pk_refck | in | 500 MHz gate of the detector's reference pulse |
| ck1g | in | Comparator clock, 1 GHz from the logic |
| pk_q | out | Comparator decision, high when holdp − holdn > rdp − rdn |
| rd0 … rd5, th0 … th5, rf0 … rf3 | in | Reading, threshold and reference amplitude codes of the ladder, LSB first (CMOS) |
| vdd_term, vdd_bias, vdd_ctle, vdd_slc, vdd_pk, vdd_pi, vdd_ckb, vdd_des, vss | supply | One supply per energy group; vdd_pk feeds the detector, comparator and ladder |

## Slicer

The preamplifier has two pairs that drive the same 1.1 kΩ loads. Pair A compares inp with thp and pair B compares thn with inn, each on its own tail, so each pair is balanced at the trip point whatever the threshold and every preamplifier device keeps a weight near 1 on the offset. The tails are 32-fin mirrors of a 4-fin diode fed from vdd through 21 kΩ inside the cell, so the cell needs no bias port and its tail current does not follow a large threshold. A 1.8 fF capacitor from each input to the opposite preamplifier output cancels most of the input devices' Miller load on the CTLE. The slicer evaluates while clk is high, and q is high when (inp − inn) − (thp − thn) > 0.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Preamplifier gain | 2.20 | 1.70 | 2.53 | operating point and ac, clock low |
| Preamplifier bandwidth (GHz) | 8.4 | 7.3 | 10.0 | same |
| Differential input capacitance per side (fF) | 4.96 | 4.33 | 5.92 | same, at 1 GHz |
| Power at 8 GHz, one slicer (µW) | 320 | 259 | 411 | `benches/slicer_figures.sp` |
| Clock-to-q at ±5 mV after ±5 mV (ps) | 37.0 | 51.6 | 28.3 | `benches/slicer_figures.sp` |
| Clock-to-q at ±100 mV (ps) | 32.9 | 45.9 | 25.3 | `benches/slicer_figures.sp` |
| Differential kickback at the input behind 190 Ω (mV) | 0.05 | 0.06 | 0.12 | `benches/slicer_figures.sp` |
| Common-mode kickback at the input behind 190 Ω (mV) | 2.3 | 1.8 | 2.6 | `benches/slicer_figures.sp` |

The first slicer, a StrongARM with no preamplifier, kicked its input by 0.63 mV differential and 5.0 mV common mode in the same deck at tt. A gain of 2.6 at ss was not reached, because the top threshold code leaves only about 0.15 V across the loads at 0.665 V.

## Training path

The detector, comparator and ladder sit on `vdd_pk`. Once trained, the detector is disabled (`pk_en` low, 78 nA at tt) and the comparator's clock is held, while the ladder's threshold string stays on for the error slicers.

### pkdet

The detector reads the peak of a pilot at the CTLE output whatever the pulse's width. Its input select passes either the CTLE output (`ref` low) or its own reference generator (`ref` high) through equal 8-fin transmission gates and a 2 fF series arm into a capacitive divider, which sets the range at gain G, about 0.39 G and about 0.15 G for `rng` = 00, 01 and 1x (ss). Four resistor-loaded stages follow, each AC-coupled to the next through a capacitor and a high-value resistor to its own bias, on tails from a constant-gm core. The last stage is loaded by 4.5 and 9 kΩ, which raises a small pilot's hold at ss by about half at the cost of the chain's flatness (design note on the third attempt at the reading error). It also takes the polarity (`pol`), so the hold follows the positive peak of inp − inn, or the negative one with `pol` high.

The fast peak-hold is a 16-fin NMOS follower whose gate is driven by a PMOS-input amplifier that compares the chain's output with the hold. At the hold's low common mode the amplifier reaches a gain of 4 to 9, so a 3 fF capacitor from a half-current pair of its own in the last stage carries the edges around it. The hold decays at about 0.1 mV/ps from a 0.4 µA mirror, so its top depends on the peak and not on the pulse's width. The slow rectifier and its idle replica are each driven by an amplifier into 100 fF, which gives `holdp` and `holdn`. Each amplifier is a 96-fin PMOS pair on a 128-fin NMOS mirror, because their mismatch sets the idle baseline's spread (σ of 4.0 mV over 25 seeds at tt, against 20 mV with 4-fin devices). The replica's input sits 8 mV under the follower's level, which centres the baseline in the reading string's fine steps with the comparator's offset allowed for (design note on the baseline spread). While `rst` is high the rectifier is auto-zeroed and the holds are discharged, and the peak node is emptied for about 1 ns.

The reference generator is clocked from ck and ckb and gated by the 500 MHz `refck`. It switches its input pair between the ladder's reference taps and their rest level in pilot P's pattern (+1, 15 rest, −1, 15 rest) with `dbl` low, or pilot D's (−1, +1, 30 rest) with `dbl` high, through a 0.75 kΩ and 2.5 fF edge. A +1 puts rfp on the positive side and rfn on the negative, and a rest puts rfm on both, so both patterns have zero mean.

| Figure | Value | Source |
|---|---|---|
| Load on the CTLE output per side, ranges 0, 1, 2 (ss) | 3.98, 4.60, 4.85 fF | schematic, ac run of the cell |
| Supply current while enabled (tt) | 1.26 mA | schematic, operating point |
| Supply current with en low (tt, ss) | 78 nA, 0.97 µA | schematic, operating point |
| Chain flatness, 0.5 to 12 GHz, worst of the ranges (tt, ss, ff) | 9.74, 16.92, 7.63% | `make pkdet-shape` |
| Settling within 100 ns of a pilot | not measured | |

The shape sensitivity is recorded in Detector shape sensitivity (`doc/pkdet_shape.md`, written by `make pkdet-shape`). At equal peak, the long channel's pilot P, the short trace's and the reference read within 8.79% of one another at tt, 25.70% at ss and 6.73% at ff, against 2%. Seven recorded attempts on the shape (design note on the shape attempts) reached 9.6% at tt before the rectifier's amplifiers were matched, and the raised last-stage loads gave the figures above. At ss the long channel still reads about 2 to 3 mV above the short trace and the reference, and a 21.6 mV pilot holds only 8.9 to 11.2 mV above idle, because the fast peak-hold gives up about 29 mV of every pulse there.

### cmp

The comparator is a StrongARM with a separate tail for each 64-fin PMOS pair and a NOR latch. It evaluates while `clk` is high, and q is high when (inp − inn) > (thp − thn). It compares `holdp − holdn` with the reading tap `rdp − rdn`.

### ladder

The reading string hangs from a two-stage buffer that holds its top at vref, so its taps are fixed fractions of vref and do not move with the supply. Its output rdp − rdn is centred at half of vref and rises with the code: 2 mV steps from −16 mV (code 0) to +24 mV (code 20), then 3.97% geometric steps to 128 mV (code 63). The threshold string runs from vdd through 63 equal segments to a centre tap and on through 63 more to an NMOS sink, which a loop drives so that the centre tap equals `mid`. Its output is therefore symmetric about the data common mode, with thp − thn = 2·(vdd − mid)·code/63. Each of these outputs passes through a selector tree of two 4:1 stages from the taps, decoded one-hot from bits 0 and 1 and from bits 2 and 3, and two 2:1 stages driven directly by bits 4 and 5 and their complements. The reading trees use NMOS switches (8, 8, 16 and 16 fins by stage) and the threshold trees PMOS switches alone (4, 4, 8 and 8 fins), because no threshold tap falls below 0.319 V (ff). Both trees of a string share their decoders and complement inverters, and 200 fF on each threshold output holds the tap against the error slicers' kickback.

The reference string (2 kΩ) hangs from a buffer of its own on vref, so the reference's pulse current and code steps stay off the reading taps. Code k of `rf` (1 to 15) gives rfp − rfn = 14 mV × 1.25^(k−1), from 14.0 to 318.3 mV, symmetric about the centre tap rfm, and code 0 puts rfp and rfn on rfm. A 4:1 stage of 96-fin NMOS switches decoded one-hot from rf1 and rf0 and two 2:1 stages of 192 fins on rf2 and rf3 give the same series resistance as a single 48-fin switch, and 2 pF on rfp and rfn and 1 pF on rfm hold the taps against the detector's reference pulses. The ladder has no enable, so the reading and reference strings and their buffers draw power whenever `vdd_pk` is up, during and after training. The schematic is written by `python -m laokeen.ladder_gen` from the tables in `python/laokeen/ladder_table.py`.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Reference ratio error, worst of 15 codes and 3 supplies (%) | −0.21 | −0.21 | −0.20 | `make ladder-reference` |
| Reference absolute error, same (%) | −2.30 | +3.37 | −3.67 | `make ladder-reference` |
| Droop during the detector's pulses, worst of pilot P and D, codes 8 and 15 (%) | −1.60 | −1.54 | −1.73 | `make ladder-reference` |
| Settling of rfp − rfn to 0.5% after a code change (ns) | 4.98 | 6.03 | 3.82 | `make ladder-reference` |
| Top amplitude with mismatch, abs(mean) + 3σ, 20 seeds (%) | 1.15 | 1.29 | 1.03 | `make ladder-reference` |
| Transistors | 518 | | | `build/xschem/ladder.spice` |

The absolute error comes from vref, which the bias cell lets follow the supply by about 0.2 V/V, and it misses the ±2% that the reference amplitude may take with its droop included. Pilot D's pulses pull each side through the full amplitude, so its droop is twice pilot P's. Both are open (design notes on vref's supply dependence and on the reference droop).

| Port | Direction | Function |
|---|---|---|
| rd0 … rd5 | in | Reading code, rd0 the LSB, code 0 the lowest tap |
| th0 … th5 | in | Threshold code, th0 the LSB, code 0 a zero threshold |
| rf0 … rf3 | in | Reference amplitude code, rf0 the LSB, code 0 the rest level |
| vref | in | Reference from the bias cell (gates only) |
| rdp, rdn | out | Reading tap, to the comparator's threshold input |
| thp, thn | out | Threshold tap, to both error slicers' threshold inputs |
| rfp, rfn, rfm | out | Reference taps and their rest level, to the detector's reference generator |
| mid | in | Data common mode (gate only) |
| vdd, vss | supply | Supply and ground |

### Decode

A reading is a six-step successive approximation of the hold against the reading taps, and a code stands for the centre of its step. Two decodes exist. The logic, `rx_ctrl`, still decodes with the detector's tt law (`python/laokeen/pkdet_table.py`, written by `make pkdet-law` with `python -m laokeen.pktable`), rescaled along the peak axis by the ratio of the die's reference reading to the tt one, and `python/laokeen/law_decode.py` mirrors it for the logic's tests. Pilot D's decoded peak is multiplied by kD+ or kD− before the tap search compares it with pilot P.

The die's own decode is `python/laokeen/decode.py`, which the detector bench uses and which the logic is to follow. Each range, polarity and pattern (pilot P and pilot D) has its own calibration table: the reference read in that pattern at the ladder's amplitudes inside the range, in rising amplitude, each point the reading less the idle baseline of the same range and polarity. Every reading and every table point is the mean of the step centres of four conversions. A pilot's reading less its baseline, tap voltage from tap voltage, is turned into millivolts of pilot peak by linear interpolation in its table, towards zero below the first point. A reading above the largest calibrated amplitude of its range is never extrapolated, and is read again in the next lower-gain range, or taken as over range in the last. A baseline at the bottom or the top code fails training.

![Detector law: hold above idle against pilot P's peak with rectangular symbols, each range and polarity, tt](pkdet_law.png)

The plot and the tt table come from `python -m laokeen.pklaw --corners tt` and `python -m laokeen.pktable` (the tt part of `make pkdet-law`), from the zero-drift solved holds of the schematic with no mismatch. The ss and ff laws were not run on the revised detector, because the table takes the tt law alone and the characterisation measures each corner's own.

## Logic

`rx_ctrl` (`rtl/`, synthesisable SystemVerilog, one module a file) makes the last 1:2 of the deserialiser, trains the link partner's FIR through the detector, recovers the clock and checks the PRBS7. It runs from `ck2g`, which it divides by two for its 1 GHz clock `ck1g`. Two consecutive 8-bit words taken on rising edges of `ck2g` form one 16-bit word, bits 7 to 0 the earlier, bit 0 the earliest in time. The reset is asynchronous and retimed on `ck2g`, so every output is known from the first edge of `ck2g` under reset. The modules are `rx_ctrl` (top), `word_deser` (1:2 and `ck1g`), `pk_reader` (detector reset, settling and successive approximation), `pk_decode` (the decode), `tap_search` (bisections), `train_seq` (sequencer, back-channel and checks), `cdr` (dLev, phase scan and loop), `prbs7_check` and `rx_regs`. `rtl/rx_ctrl_pkg.sv` holds the reading taps and the detector's tt law in fixed point and is generated by `python -m laokeen.rtl_tables` from `laokeen.ladder_table` and `laokeen.pkdet_table`. `rtl/rx_ctrl_cfg_pkg.sv` holds the states, the register map, the reset values and the loop constants.

| Port | Direction | Width | Function |
|---|---|---|---|
| ck2g, rst_n | in | 1 | 2 GHz clock from the deserialiser, asynchronous reset (low) |
| din, ein | in | 8 | data and error bits of 8 consecutive UI, bit 0 the earliest, sampled on the rising edge of ck2g |
| cmp | in | 1 | detector comparator, high when the hold is above the reading tap |
| ck1g | out | 1 | ck2g divided by two, the logic's clock and the comparator's |
| data, err | out | 16 | recovered word and error bits at 1 GHz, bit 0 the earliest |
| pi_q, pi_si, pi_sq | out | 16, 1, 1 | interpolator code as thermometer bits and axis signs, registered |
| lad_rd, lad_th | out | 6 | ladder reading and threshold codes |
| pk_en, pk_rst, pk_pol, pk_ref | out | 1 | detector enable, reset (auto-zero while high), polarity (1 for the negative peak), reference select |
| pk_rng | out | 2 | detector range, 0 for the gain G, 1 and 2 for the lower gains |
| bc_valid, bc_mode, bc_pre, bc_post | out | 1, 2, 3, 5 | back-channel request: a one-cycle strobe, pattern (idle, pilot P, pilot D, PRBS7), pre-cursor magnitude 0 to 4 and post-cursor −11 to +6 in 32nds |
| reg_addr, reg_wdata, reg_we, reg_rdata | in, in, in, out | 4, 16, 1, 16 | register port on ck1g, read data registered one cycle |
| trained, locked, fail | out | 1 | status |

### Sequencer

Training starts when reset is released. Every state has a time-out, counted in ticks of the TIMEOUT register, and a time-out ends training with fail and cause 1. The durations are those of the long channel at tt on the model.

| Code | State | What it does | Time-out (ticks) |
|---|---|---|---|
| 0 | Bias | waits BIASWAIT cycles for the bias to start | 64 |
| 1 | Idle | requests the idle pattern and waits for it to arrive | 8 |
| 2 | Baseline | reads the idle baseline in each range and polarity | 32 |
| 3 | Reference | reads the detector's reference in range 0, both polarities | 16 |
| 4 | Post | bisects the post-cursor code on the sign of e1 | 256 |
| 5 | Pre | bisects the pre-cursor magnitude on the sign of e−1 | 192 |
| 6 | PostCheck | reads e1 again at the final codes and moves post by at most one step | 64 |
| 7 | RpCheck | reads rP at the final codes and compares it with the rP minimum | 32 |
| 8 | Prbs | requests PRBS7 and waits for it to arrive | 8 |
| 9 | Level | sets dLev from rP and adapts it at the starting phase | 32 |
| 10 | Scan | steps through the 64 interpolator codes, counting ones above dLev | 32 |
| 11 | Walk | walks back to the best code the shorter way | 8 |
| 12 | Settle | closes the loop and lets it and dLev settle, then compares dLev with the level minimum | 32 |
| 13 | LockCheck | counts PRBS7 errors over 2^n words (LEVEL) | 128 |
| 14 | Locked | tracking | none |

A reading raises `pk_rst` for 4 cycles, waits the settle time of the READING register (100 cycles), then finds the code in six steps of two cycles each, because the comparator decides on one edge of `ck1g` and the logic reads it on the next. A reading starts in range 0. One at the top code is repeated in the next lower-gain range, and one at the top code of range 2 is over range and counts as larger than any reading in range. Each back-channel request is followed by 112 cycles for it to arrive (100 ns and the channel), and no request is sent while one is on its way.

The tap search compares pilot P with pilot D in one range and polarity. e1 = rP − kD+·rD+ with both read in the positive polarity, and e−1 = rP′ − kD−·rD− with both read in the negative one, where each reading is decoded first. A positive e1 lowers the post-cursor code and a positive e−1 raises the pre-cursor magnitude. The post code is bisected over −11 to +6, then the pre magnitude over 0 to 4, then e1 is read once more at the final codes and post moves by one step if it asks to. A search that ends at a limit with its error still pointing outward keeps that code and sets its status bit. Equal readings end a bisection at the code under test. kD+ and kD− (1 + n/32, n = 5 and 2 at reset) correct the detector's lower reading of pilot D, whose positive peak follows its −1 symbol (design review, T1).

Training fails when a baseline sits at the bottom code (D6) or at the top code, when rP after the search is under the rP minimum, when the +1 level that dLev settles to is under the level minimum, or when a state times out. The 24 dB channel fails on the level minimum (11 threshold codes at reset), which the error slicers measure against the threshold string, so the detector's law and reference do not decide it. The rP minimum (16 mV at reset) only catches a dead detector or channel, because rP is decoded through the detector's law, which moves too far with the corner for rP to separate the channels. A minimum of 45 mV between the two channels' rP at tt, ss and ff failed the long channel with every wire load doubled at ss, where its rP decodes to 43.1 mV (design review, T3).

### Reference window

A code stands for the centre of its step between two reading taps. The baseline's centre is subtracted from the reading's in the same range and polarity, and the difference goes through the tt law of that range and polarity (piecewise linear, Q4.12 slopes) to millivolts of pilot peak, in 1/16 mV. The die's reference rescales the law along the peak axis by scale = p_tt / p_die, where p_tt is the peak that the reference reads as at tt and p_die the peak that its reading on this die decodes to. A reference at or below its baseline, at the top code, or with a scale outside 0.5 to 2.0 is refused, the scale stays 1 and STATUS bit 13 is set, because at ss the reference reads on the foot of the law (2.3 mV above idle against 42.8 mV at tt) and its scale of 6.5 would put every reading far too high. `python/laokeen/decode.py` implements the same decode and window for the benches.

### Clock recovery

dLev starts at rP divided by the threshold step (LEVEL, 6.0 mV at reset) and follows the +1 level by sign-sign steps: over a window of 8 words, more error bits high than low among the bits with d = 1 raise the threshold code by one, and fewer lower it. It adapts for 512 cycles at the starting phase, is held during the scan, and adapts again once the loop is closed. The scan dwells 16 cycles on each code and counts ones above dLev over 127 bits, and the best code is the centre of the longest run of codes at the largest count. The walk back and the loop move the code by one step modulo 64 at most every 4 cycles (D4).

The loop votes e(k)·(d(k−1) − d(k+1))/2 on every bit with d(k) = 1, in ±1 arithmetic, so the vote is the sign of h1 − h−1 and locks where the two are equal. A positive sum means that the samples are early, and the code goes up. The vote sum of a word adds 256 to the phase accumulator through the proportional path and 4 to the integral path each cycle, and the code steps when the accumulator passes ±4096. The integral path carries the frequency offset and is clamped at ±2048, which with one step in 4 cycles tracks up to ±488 ppm. From `din` to a change of `pi_q` the loop takes 3 cycles of `ck1g`.

The lock check counts the PRBS7 checker's errors over 2^n words (n = 10 at reset) and sets `locked` when there are none. The checker predicts each bit from the received ones (b[n] = b[n−6] xor b[n−7]), so it needs no seed, and one wrong bit counts three times.

### Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | STATUS | ro | status bits (below) | 0 |
| 0x1 | TAPS | ro | [4:0] post code in two's complement, [10:8] pre magnitude | 0 |
| 0x2 | CODES | ro | [5:0] interpolator code, [13:8] threshold code | 0 |
| 0x3 | RP | ro | decoded rP in 1/16 mV, 0xFFFF over range | 0 |
| 0x4 | RDPOS | ro | kD+·rD+ of the last positive pilot D reading, 1/16 mV | 0 |
| 0x5 | RDNEG | ro | kD−·rD− of the last negative pilot D reading, 1/16 mV | 0 |
| 0x6 | REFERENCE | ro | reference codes in range 0, [5:0] positive and [13:8] negative polarity | 0 |
| 0x7, 0x8, 0x9 | BASE0, BASE1, BASE2 | ro | baseline codes of ranges 0, 1 and 2, same layout | 0 |
| 0xA | PRBSCOUNT | ro | PRBS7 error count, saturating, cleared at the start of the lock check and at lock | 0 |
| 0xB | MINIMUM | rw | [7:0] rP minimum in 1/2 mV, [13:8] level minimum in threshold codes | 32, 11 |
| 0xC | READING | rw | [7:0] settle time in cycles, [11:8] n of kD+, [15:12] n of kD− | 100, 5, 2 |
| 0xD | TIMEOUT | rw | cycles per time-out tick | 64 |
| 0xE | BIASWAIT | rw | bias start-up wait in cycles | 1000 |
| 0xF | LEVEL | rw | [7:0] threshold step in 1/16 mV, [11:8] lock-check length n | 96, 10 |

| STATUS bit | Meaning |
|---|---|
| 0, 1, 2 | trained, locked, fail |
| 5:3 | fail cause: 0 none, 1 time-out, 2 baseline at the bottom code, 3 baseline at the top code, 4 +1 level under the level minimum, 5 rP under the rP minimum |
| 6, 7 | post at its limit, pre at its limit |
| 8 | a reading was over range |
| 12:9 | sequencer state |
| 13 | reference refused |

### Reset

`rst_n` clears every register asynchronously, and `word_deser` retimes its release on `ck2g`. The reset bench (`python -m laokeen.resetbench`, Icarus Verilog 13 on the RTL) holds `rst_n` low from time zero with `din`, `ein` and `cmp` unknown, because the slicers and the comparator decide nothing until they are clocked. It then runs 400 cycles of `ck1g` with random data, a comparator that stays unknown until the first edge of `ck1g`, a second reset half-way through and the host reading every register in turn, and it counts the output bits that are ever unknown between edges of `ck2g` from the first edge under reset. The committed RTL gives 0 of 99 bits. A copy of the RTL whose data word loses its reset gives 16, which the bench's own tests check.

## Layout of rx_ctrl

`rx_ctrl` is the slice's one drawn block. The kit has no drawn analog cells, so every analog figure comes from the schematic, with every wire load doubled as the stand-in for layout (Doubled wire load). `flow/run.sh` takes `rx_ctrl` through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform asap7) with `flow/config.mk` and `flow/rx_ctrl.sdc`, from Yosys's `read_slang` to a routed and filled layout. The cells are the kit's low-threshold ones, as in the rest of the slice. Synthesis maps onto the slow library (`CORNER = WC`), and placement, the clock trees and routing are repaired at both the slow library (0.63 V, 100 °C) and the fast one (0.77 V, 0 °C), which span more than the specification's ±5% of supply. The adders are left to ABC, because the platform's full-adder map makes every adder a ripple chain (design note on setup at the slow corner).

| Constraint | Value |
|---|---|
| ck2g | 500 ps on port `ck2g` |
| ck1g | ck2g divided by 2, generated on the inverter `u_word_deser.u_ck1g_driver` after the divider |
| Uncertainty | 10 ps setup, 5 ps hold |
| Derate | 5%, early and late, on cells and nets |
| din, ein | valid from 150 ps before to 100 ps after the ck2g edge |
| rst_n | 40% of a ck2g period late, 10% early |
| cmp | 50% of a ck1g period late, 5% early, against ck1g at its port |
| reg_addr, reg_wdata, reg_we | 40% late, 5% early, against ck1g at its port |
| Every other output | 40% of a ck1g period before the next ck1g edge at its port, 5% hold |
| ck1g output | 40% of a ck2g period |
| Input transition, output load | 20 ps, 5 fF |
| Hold margin of the repairs | 10 ps |

The word and the core reset pass from ck2g registers to ck1g ones and load only on the ck2g edges where ck1g falls, so a hold multicycle of one ck2g period moves their hold check to the edge at which they load (design note on hold at the ck2g to ck1g crossing). `word_deser` places the ck1g inverter by name under `SYNTHESIS` only, and two hooks of the flow keep the tree builder from cloning it and the port buffer off its net (design note on where ck1g is made).

The `flow` bench runs the script to the floorplan, reads the constraints back in one timing session a corner and checks that both clocks have their periods on their pins, that every port has its delays against its clock and that nothing is unconstrained, then runs to the end and times the routed layout again one corner at a time, with the parasitics that the flow extracts. Its slacks must agree with the flow's own report within 25 ps, and its count of routing violations with the router's.

| Figure | Value |
|---|---|
| Cells after synthesis (Yosys, asap7 low-threshold) | 8199 (1082 µm²) |
| Instances after the flow, taps and fillers aside | 9713, of them 932 flip-flops and 75 clock buffers |
| Cell area, utilisation | 1190 µm², 38% |
| Die | 59.9 µm square |
| Worst setup slack, slow corner (ns) | 0.0202 |
| Worst hold slack, slow corner (ns) | 0.0146 |
| Worst setup slack, fast corner (ns) | 0.1216 |
| Worst hold slack, fast corner (ns) | 0.0173 |
| Routing violations after detailed routing | 0 |
| CPU time of the layout | 57.6 CPU minutes, detailed routing on four threads |

The figures come from the routed layout with the flow's extracted parasitics, in the clean-clone CI run at commit 4d363bb, where `make check` built the layout beside the unit tests (`python -m laokeen.flow layout`, detailed routing on four threads and the steps before it on one) and the flow bench found its stamp current and timed it again. The core is placed at 35% utilisation and a density of 0.45 with one free site beside every cell, and global routing derates M2 by 60% and M3 by 50%, because abutted cells made pin access search row patterns for about 10 CPU minutes and most of the router's violations lay on M2 (design note on the flow's CPU). The worst setup path at the slow corner ends in the loop's level count (`data` into `cdr`'s `level_q`), the worst hold path there runs from `reg_addr` into a register, and at the fast corner setup is set by the word's error bits and hold by the reset synchroniser. The release run of `signoff run --release` gave the same five figures (`doc/release.md`).

![rx_ctrl routed, metal layers](rx_ctrl_layout.png)

## Model

The model (`model/rx_model.sv`, with `model/model_top.sv` around `rx_ctrl`) is real-number SystemVerilog with assertions. Verilator 5.046 builds it (`make model`, `--binary --timing --assert`), and 10^6 bits take about 3 CPU seconds. It evaluates the signal only where a decision is made. At a slicer decision at time t the CTLE output is

y(t) = Σn xn·p(t − T0 − n·UItx) − c(t) + noise,

where xn is the level that the bench transmitter's FIR puts on UI n, p the front-end pulse response of the channel, c(t) the AC coupling's shift and UItx = UI/(1 + ppm·10⁻⁶). Sample m of the receiver is taken at m·UI plus the interpolator's phase for the code that `rx_ctrl` drives, unwrapped across the step from 63 to 0, plus Gaussian jitter. The data slicers decide y against their offset, and the error slicers y against the threshold code times the threshold step. Eight samples make a word on `din` and `ein`, presented on a rising edge of `ck2g`, which the model generates from the same sample times, so `rx_ctrl` runs on the recovered clock. The detector holds the law of the current pattern, range and polarity applied to the pilot's peak, which is the largest y (or −y) over one 32 UI period at 1 ps resolution, settles toward it after `pk_rst` falls, and the comparator decides it against the reading tap of the code that `lad_rd` held in the cycle before. The bench transmitter applies each back-channel request 100 ns after its strobe. The coupling capacitors are a first-order high-pass on the mean launched level, with a time constant of about 10 µs, far longer than a pilot period.

Its parameters come from block simulations at the corner, written by `python -m laokeen.characterise` into a parameter file, which the `model` and `lane` benches make in their own run folders.

| Parameter | Source |
|---|---|
| Pulse responses through the short, long and 24 dB channels | transient of the channel, coupling capacitors and `rx_afe` to the CTLE output at 2 ps steps, resampled to 1 ps from launch, 3.3 ns long |
| DC gain and coupling time constant | AC run of `rx_afe`, and 100 nF against the source, channel and termination resistance |
| Interpolator phase of each code | transient of `rx_clk` with its load at every fourth code, interpolated between |
| mid and threshold step | operating point of the pulse run, step 2·(vdd − mid)/63 |
| Reading taps | the ladder table scaled by vref at the corner |
| Detector law | zero-drift solves of `pkdet` at the corner: pilot P at 15 to 50 mV and pilot D at 20 and 40 mV in range 0, both polarities for D, the idle baseline and the reference. Between the points the tt table's shape is fitted, and ranges 1 and 2 take the range-0 law with the peak scaled by the tt table's ratio of ranges |
| Detector settling | rise from the slope of the solve's drift at the settled hold, fall from the hold capacitor and its bleed |
| Deserialiser latency | 253 ps, measured on the tt lane |
| Slicer offsets | +12, −12, −12 and +12 mV (data even and odd, error even and odd), the specification's limit, assumed |
| Noise, jitter, comparator | 1 mV rms at the slicer input, 0.5 ps rms jitter, 0.5 mV rms on each comparator decision and no comparator offset, assumed, from a fixed seed |

The error counts and slips of the model are estimates under these assumed noise and jitter figures, and say nothing of a rate below one in the bits simulated. The assertions check that every change of the interpolator code is one step modulo 64 and at most one every 4 cycles of `ck1g`, that `pi_q`, `pi_si` and `pi_sq` form a code of the interpolator's map, that back-channel fields are in range whenever `bc_valid` is high, that no request is sent within 100 ns of the last, and that `pk_rng` never selects no range.

A slip is counted after lock when the transmitter symbol nearest a sample (its time less the pulse's peak delay, over UItx) moves by other than one between consecutive samples. With `+eye=1` the model also gives the eye at the slicer input at the codes found, from one PRBS7 period with no noise, offset or jitter, measured as the lane measures the transistors (a 1/8 UI aperture), and this eye is the one compared with the transistor lane.

![Training on the long channel at tt, model](training_trace.png)

![Interpolator code at +200 ppm, long channel, tt, model](cdr_200ppm.png)

The two plots are written by `make trace-plots` (`python -m laokeen.trace`) from the model with `tests/cases/model_tt.params`. The training trace shows the readings, the tap codes and the interpolator code from reset to lock. At +200 ppm the code falls by one step every 9.76 ns after lock, against 9.77 ns expected for a faster link partner.

## Normal operation

The interpolator code runs from 0 to 63 over one 125 ps period, 16 codes to a quadrant, and each code up delays ck by about 1.95 ps. The signs (si, sq) of the four quadrants are (0, 0), (1, 0), (1, 1) and (0, 1). A sign only changes on the step into a code whose axis carries no current.

The deserialiser gives eight consecutive bits in time order on d0 to d7 for every start state of its dividers. The start state only moves the word boundary. Each e bit is taken at the same instant as the d bit of the same index, against the threshold code on th0 to th5.

The bench transmitter is the link partner's model: a 3-tap FIR at 450 mVppd into a matched 100 Ω differential line, 50 Ω per side, 15 ps edges (20 to 80%) and a 200 fF pad. Its taps are in 1/32 steps, pre-cursor −4/32 to 0 and post-cursor −11/32 to +6/32. In the lane deck its levels are behavioural sources that follow the same points without setting breakpoints, so ngspice does not restart its step at every corner of the wave (design note on the lane bench's CPU). It sends idle, PRBS7 (x⁷ + x⁶ + 1) and two zero-mean pilots. Pilot P is +1, 15 idle, −1, 15 idle. Pilot D is −1, +1, 30 idle, so both pilots repeat every 32 UI and charge a peak detector at the same rate in each polarity. The bench clocks are sine waves of 0.1 V per side around 0.6 V behind 50 Ω per side, with Q lagging I by a quarter period.

The channels are the project's own RLGC fits of stripline with skin and dielectric loss, 8 ladder sections per leg behind a lossless line that carries up to 1.2 ns of the delay, and they claim compliance with no standard. Their fit is checked in ngspice against the exact line on every build: loss at 8 GHz within 0.1 dB, S21 within 0.2 dB to 16 GHz, pulse within 0.6% of its peak.

![Insertion loss of the three channels](channel_loss.png)

| Channel | Loss at 8 GHz (dB) | Use |
|---|---|---|
| ch_short | 4.0 | Short trace |
| ch_long | 14.0 | Backplane, every lane run |
| ch_24db | 23.9 | Training must report failure (model) |

## Benches

Every bench below is a command bench of `signoff/rx.toml`, run by `signoff run` at tt, ss and ff on the schematic, except the logic, reset and flow benches, which no corner bears on and which run once with their rows at tt.

| Bench | What it runs | Prints |
|---|---|---|
| model | The characterisation at the corner, then the model with `rx_ctrl` on the short, long and 24 dB channels and at +200 and −200 ppm, 10^6 bits each | trained_short, trained_long, lock_time_short_us, lock_time_long_us, fail_24db, slips_plus_200ppm, slips_minus_200ppm, cdr_bits, the codes and rP found on each channel, short_h1_h0 |
| lane | The characterisation, training on the model over the long channel, then the whole transistor slice over the long channel at the codes found | errors, bits, eye_height_mvppd, eye_width_ui, energy_pj_per_bit, model_eye_error_pct, the codes used, and zero-forcing's taps and the clock-path sweep's code for comparison |
| logic | `rx_ctrl` around the model with `tests/cases/model_tt.params`, one case a run (below) | cases, failures, and each case's result |
| rl | `rx_afe` from the pads through 50 Ω per side, AC from 0.1 to 8 GHz, slicer clocks held low and high | rl_min_db, rl_min_ghz, input impedance at 8 GHz |
| pi | `rx_clk` with the bias cell, the lane's clock load (four slicers, two retiming latches and the first divider), codes 0 to 63 and back to 0, one code every four periods | reversals, inl_deg, step_max_deg, step_min_deg |
| offset | 20 mismatch seeds of the slicer behind 190 Ω per side, clocked at 8 GHz, loaded by a latch, on a slow input staircase: data slicer at mid, error slicer at a mid and the top threshold code of the ladder | each seed's offset, data_3sigma_mv, error_3sigma_mv |
| pkdet | Five mismatch seeds of the detector, comparator and the ladder's buffer, pilots from a source with the CTLE's output impedance, four slicers clocked at 8 GHz on the same node, each hold solved for zero drift | error_pct, pd_difference_pct, each seed's baseline, reference and error |
| reset | `rx_ctrl` in Icarus (`benches/rx_ctrl_reset.sv`): reset from time zero with `din`, `ein` and `cmp` unknown, 400 cycles of `ck1g` with random inputs and a second reset half-way, every register read in turn | unknown_outputs (output bits ever unknown from the first ck2g edge under reset), samples, register_reads |
| flow | `rx_ctrl` through the kit's stock OpenROAD flow (`flow/run.sh`), or the layout that `make layout` built when its stamp matches the flow's present inputs, then one timing session a corner on the routed layout | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, route_violations |

### Model and lane

Both benches characterise the blocks at their corner into their own run folder (about 8 CPU minutes with the model's three pulses, `python -m laokeen.characterise`), because benches share no results. The model bench then runs the model binary five times. The lane bench trains on the model over the long channel with 20000 PRBS bits after lock and takes the pre- and post-cursor codes, the interpolator code and the threshold code that `rx_ctrl` found, and the model's eye at those codes. It then runs the whole transistor lane with those codes, and `model_eye_error_pct` is the model's eye height less the transistors', over the transistors'. Zero-forcing on the simulated pulse and the clock-path sweep's choice of code are printed beside them, and used for nothing. The detector is disabled and the comparator's clock held low in the lane, as once trained. `make lane` prints each stage as it starts and its CPU seconds when it ends.

The lane transient carries a PRBS7 through the bench transmitter, the long channel, the 100 nF coupling capacitors and `rx_lane`. The bits are read from d0 to d7 at each rising edge of ck2g, once the first PRBS bits have passed the deserialiser, and at least 136 are compared with the PRBS at its best alignment. The error bits are read the same way and counted against the bits sent. The eye is measured on the differential waveform at the slicer input against the symbols sent, over every whole-UI delay and 64 phases per UI. The eye height is the largest opening when each phase is held to the least opening within a 1/8 UI aperture around it, and the width is measured between the zero crossings of the opening. The energy per bit counts the CTLE, slicers, training path, interpolator, clock buffer, deserialiser and bias from their own supply pins, and leaves out the termination divider and the bench clocks.

Note that the simulated devices are noiseless. A run of a few hundred bits with no error shows that the lane works and what margin it has, and proves no low error rate.

### Logic

The logic bench (`python -m laokeen.logicbench`) runs the model binary once for each case and judges each by its own rule. A case that fails is printed as a miss and counted in `failures`, unless it stands in the bench's list of known misses with its reason, in which case it is printed as a listed miss and counted in `listed_misses`. No case is dropped. On the tt params of this cut the long channel with a 0.5 post echo is such a listed miss: it holds the post tap at its limit and then ends in the level verdict's failure. It takes the committed tt params (`tests/cases/model_tt.params`, written by `make model-params` on the revised detector).

| Case | Set-up | Passes when |
|---|---|---|
| short, long | the channel, 10^5 bits | trained, locked, no fail, lock within 20 µs, no error |
| fail_24db | 24 dB channel | fail, never trained, ended before the cycle limit |
| fail_24db_reference_low | 24 dB channel, reference at half its due | fail on the level minimum, never trained |
| plus_200ppm, minus_200ppm | long channel, ±200 ppm, 10^6 bits | locked, no slip, no error |
| post_at_plus_limit | short channel with a −0.4 echo of the pulse one UI late | trained at post +6/32 with STATUS bit 6 |
| post_at_minus_limit | long channel with a +0.5 echo one UI late | trained at post −11/32 with STATUS bit 6 |
| pre_at_limit | long channel with a +0.3 echo one UI early | trained at pre −4/32 with STATUS bit 7 |
| over_range | short channel at twice the swing | training ends, STATUS bit 8 |
| cmp_stuck_0, cmp_stuck_1 | comparator stuck | fail within the time-outs |
| baseline_bottom | baseline 40 mV low | fail with cause 2 |
| reference_out_of_window | long channel, reference at 5% of its due | trained and locked with STATUS bit 13 |
| dc_coupled | long channel without the coupling capacitors | taps within one step of the AC-coupled run |
| pi_phase_shifted | interpolator phases moved by a quarter period | trained and locked |
| pi_two_step_fault | a two-step code jump forced into the model | the single-step assertion fires |

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and reruns against the row named. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Row that must fail | Caught in CI |
|---|---|---|---|
| fault_circuit | each termination resistor drawn at 100 Ω, the differential value, instead of 50 Ω per side | return_loss (6.71 dB at tt and 5.47 dB at ss in a patched copy, `signoff sim`, while ff keeps 8.47 dB) | yes |
| fault_logic | the Mueller-Muller vote inside a word takes the data bit after the error bit instead of the one before, which turns the phase detector's sign round | logic_failures (7 of 17 cases in a patched copy) | yes |
| fault_circuit_model | both CTLE load resistors entered as 19 Ω instead of 190 Ω, which the model bench takes up through its own characterisation | trained_long | yes |
| fault_layout | the flow configuration loses its override of `ADDER_MAP_FILE`, so every adder becomes a ripple chain of the kit's full-adder cells | setup_slack_slow | release run only |

fault_layout reruns the whole flow (77.9 CPU minutes with the slip in place, where repair works hardest), so it runs only under `signoff run --release`. Under the slip the flow bench gave −1.0915 ns of setup slack at the slow corner and −0.1112 ns at the fast one, with hold and routing clean (flow bench on two threads in a copy of the project with the patch applied, on the placement and routing settings of this cut). A slip that loosens the constraints, such as ck2g written as 5000 ps, is refused by the flow bench after the floorplan with no figures printed, which sign-off counts as an error of the row rather than a catch. The flow bench's own tests apply that slip (`tests/faults/flow_ck2g_period.patch`) to a copy and check the refusal.

### Offset

The offset bench hangs the 20 seeds of one configuration and one circuit with no mismatch on the same staircase and, for the error slicer, on one ladder, so the ladder carries no mismatch. A seed's offset is its trip point less zero for the data slicer, and less the trip point of the circuit with no mismatch at the same code for the error slicer. The 3σ figure is |mean| + 3·σ with the sample σ (n − 1). `make offset-sweep` runs 200 seeds at tt and records them in `doc/offset_sweep.md`.

### pkdet

Each seed is one die: every device of the detector, the comparator, the four slicers and the ladder's buffers carries its own threshold shift. The pilots are built from the long channel's and the short trace's equalised pulses, simulated through the bench's own front end at its corner and scaled to each peak, and they drive the detector through the CTLE's output resistance while the four slicers are clocked at 8 GHz on the same node. Each hold is found by a zero-drift solve, short runs of one pilot period whose drift over the period is brought to zero by Newton steps at the slope that the die's last solve of the same kind measured. Every solve ends within 2 mV of zero drift or under 0.1 mV of drift a period. The comparator's offset is found on a staircase through the ladder's reading part, and each settled hold is converted four times by a six-step successive approximation on the reading taps.

Each seed calibrates itself as `decode.py` does. It reads its idle baseline in the range and polarity of its pilot, then the reference through the ladder's reference part at the amplitudes that bracket its reading, in the pilot's own pattern, and decodes the pilot through that table. A reading above the largest calibrated amplitude of its range is read again, with its baseline and references, in the next range. In CI the five seeds share the scope (20 mV pilot P in polarity 0, 20 mV pilot D in polarity 1, 125 mV pilot P in polarity 1, 125 mV pilot D in polarity 0 and 50 mV pilot P in polarity 0), each with both shapes. `make pkdet-sweep` reads 20, 40, 80 and 125 mV in both patterns and polarities on 50 seeds at tt and ss.

## Results

Every figure comes from the schematic or from the model, as each table says (tt: tt models, 0.70 V, 25 °C; ss: ss models, 0.665 V, 100 °C, resistors and capacitors +15%; ff: ff models, 0.735 V, 0 °C, resistors and capacitors −15%).

The lane, model, logic, rl, pi, offset and pkdet figures in this section come from the clean-clone CI run at commit 4d363bb (`.ci/run`, whose `signoff run signoff/rx.toml` runs each bench at each corner). The margin scan and the string sweeps name their own runs. The lane compares 144 bits of 193 simulated at each corner, at the codes that `rx_ctrl` found on the model at the same corner.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 144 | 0 of 144 | 0 of 144 | lane |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 160.5 | 122.9 | 140.6 | lane |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.864 | 0.792 | 0.866 | lane |
| Model against transistors on eye height (%) | at most 20 | 3.96 | 1.59 | 1.34 | lane |
| Energy per bit (pJ) | at most 0.6 at tt | 0.264 | 0.200 | 0.356 | lane |
| CTLE boost at 8 GHz over DC, whole front end as load (dB) | 6 to 7 | 6.61 | 6.12 | 6.13 | model (characterisation) |
| Short channel zero-tap h1/h0 | at least −0.23 | −0.171 | −0.131 | −0.174 | model (characterisation) |
| Bench CPU time (s) | | 520 | 500 | 554 | lane |

The lane samples where the Mueller-Muller loop locks, where h1 equals h−1, and not at the eye's centre that the sweep aims at, and its eye height is measured at the best phase of the waveform. The model's eye is its own noiseless eye at the same codes, so the agreement compares the front-end model with the transistors and not the noise assumptions.

| Figure (model) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Trained and locked, short channel | yes | yes | yes | yes |
| Trained and locked, long channel | yes | yes | yes | yes |
| Reset to locked, short channel (µs) | at most 20 | 12.74 | 11.01 | 12.74 |
| Reset to locked, long channel (µs) | at most 20 | 11.58 | 10.77 | 10.93 |
| Training reports failure, 24 dB channel | yes | yes | yes | yes |
| Slips at +200 ppm and −200 ppm, each in 10^6 bits | 0 | 0, 0 | 0, 0 | 0, 0 |
| Transmitter taps found, long channel, pre and post (32nds) | | −4, −3 | −4, −6 | −3, −4 |

The model's slips assume the noise and jitter of the Model section and prove no rate below one in the bits simulated. The logic bench runs 17 cases with no failure and one listed miss (model with `tests/cases/model_tt.params`, Logic).

### Margin against sampling phase

The margin scan (`make margin-plot`, `python -m laokeen.margin`) gives the inner opening of the long channel's eye against sampling phase at the trained codes, from point samples of the schematic lane's slicer input (lane runs at tt and ss in `build/margin`) and from the model's characterised pulse at the same codes. At tt the schematic opening at the locked phase is 185 mVppd (179 mVppd within the 1/8 UI aperture), and the eye is open from 0.47 UI before to 0.43 UI after that phase (0.90 UI), against 178 mVppd and 0.90 UI from the model. At ss the schematic gives 142 mVppd (140 mVppd with the aperture) and 0.81 UI, from 0.38 UI before to 0.43 UI after, against 141 mVppd and 0.81 UI from the model. Both corners sample on the eye's peak. The scan was made on the cut before the revised detector, at the codes that training found there (pre −1/32, post −4/32 and interpolator code 1 at tt, −2/32, −7/32 and 55 at ss), and has not been run again on this cut. The model's estimated error rate stays under 10^-12 over 0.71 UI at tt and 0.59 UI at ss, assuming 1 mV rms noise, 0.5 ps rms jitter and ±12 mV of slicer offset over one PRBS7 period, with no bits simulated for it.

![Long channel, inner opening against sampling phase](margin_long.png)

### Return loss and interpolator

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Return loss, 0.1 to 8 GHz (dB) | at least 8 | 11.78 | 10.04 | 13.14 | `rl` bench |
| Interpolator reversals | 0 at ss | 0 | 0 | 0 | `pi` bench |
| Interpolator INL (°) | at most 20 at ss | 2.07 | 3.19 | 1.81 | `pi` bench |

The return loss is worst at 8 GHz at every corner. The interpolator's steps run from 4.43° to 7.53° against the ideal 5.625°. A hand estimate (each side as its termination in parallel with the pad and about 12 fF more) gives 11.79, 10.06 and 13.13 dB (`doc/notes/benches-rl-hand-check.md`).

### Slicer offset

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Data slicer, 3σ with the mean (mV) | at most 12 | 10.91 | 11.01 | 10.75 | `offset` bench, 20 seeds |
| Error slicer, worst of the mid and top code (mV) | at most 12 | 11.56 | 12.52 (missed) | 11.32 | `offset` bench, 20 seeds |

Over 200 seeds at tt (`make offset-sweep`) the data slicer reads 8.50 mV (σ = 2.77 mV) and the error slicer 9.64 and 9.31 mV about the mid and top codes. The fixed seeds 1 to 20 that CI uses draw about 22% wider than the 200.

### Threshold and reading strings

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Error slicer trip at threshold code 63 (mV) | 370.5 | 324 | 423.5 | `make threshold-sweep` |
| Error slicer trip at code 32 (mV) | 188.5 | 164.5 | 215.5 | same |
| Reading full scale (mV) | 175.8 | 173.6 | 176.8 | `python -m laokeen.ladder op` |
| Reading full scale against tt (%) | | −1.26 | +0.54 | same |
| Threshold centre less mid (mV) | −1.6 | −3.0 | −2.5 | same |
| Worst reading step, 0.95 ns after the code changes, into the comparator (mV) | | 0.143 | | `python -m laokeen.ladder settle` |

![Error slicer threshold against code at tt, ss and ff](threshold_code.png)

The trip point rises monotonically with the code at every corner, and the even and odd slicers agree within 1 mV. The sweep steps in 0.5 mV around each trip, so a trip figure moves by a step or two with the slicers' decisions, which pull the tap by about 1.5 mV (design note on the sweep's fine window).

### Detector


The detector bench gives these figures on its five seeds (schematic).

| Seed | Scope | tt error (%) | ss error (%) | ff error (%) |
|---|---|---|---|---|
| 1 | 20 mV pilot P, polarity 0 | 3.85 | 9.38 | 8.46 |
| 2 | 20 mV pilot D, polarity 1 | 0.49 | failed, its calibration table does not rise | 5.84 |
| 3 | 125 mV pilot P, polarity 1 | 6.93 | 5.87 | 6.93 |
| 4 | 125 mV pilot D, polarity 0 | 6.53 | 10.09 | 8.30 |
| 5 | 50 mV pilot P, polarity 0 | 4.70 | 6.81 | 9.03 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst error (%) | 6.93 | 10.09 | 9.03 |
| Worst spread between the two shapes at one seed and peak (% of peak) | 5.53 | 10.94 | 4.20 |
| CPU time of the five seeds (min) | 18.5 | 18.5 | 20.9 |

Every seed's idle baseline lies inside the reading string's fine steps at every corner, from 0.04 to 11.8 mV. At ss seed 2's references of 17.5 and 21.9 mV read 0 and 1.95 mV above its baseline, on the foot of the law, so its table does not rise and the seed fails. At ff seed 5 ran three decks again at a 4 ps step after their time step stalled at 5 ps. A reading moves by a step of the reading string (4 to 8% of a small pilot) with small shifts of its hold, so a seed's error can move by that much between runs whose holds differ by a fraction of a millivolt.

## Crossed corners

The corners above move models, supply, temperature and the resistor and capacitor spread together. Four crossings that the specification's ranges allow were run outside CI on the shortest bench of each block, in two rounds that `doc/crossed_corners.md` records. Return loss (9.89 dB at worst), the interpolator (no reversal, 4.27° at worst) and the deserialiser (no wrong bit) hold at every crossing. With the lane's real clock load the clock buffer's ck rises in at most 12.7 ps (20 to 80%) at ss and at the crossings, against its 15 ps budget. The threshold string reaches 257 mV with ss devices, 0.665 V, 100 °C and resistors and capacitors −15%, where the model characterised at that crossing settles dLev at 106 to 131 mV on the short channel, so the reach suffices there. The CTLE's boost leaves its 6 to 7 dB budget where the resistors and capacitors move against the devices (4.59 to 8.42 dB over the four crossings with the committed cell). Three recorded attempts did not bring it in without moving the output common mode or the long channel's equalisation, so the item stays in `signoff/pending`.

## Doubled wire load

With every wire load doubled (cwire = 0.3 fF) the lane makes no error in 144 bits at ss and at tt (schematic). Each lane runs at the codes that `rx_ctrl` found on the model characterised at its own wire load. The ss figures and tt at 0.15 fF come from the clean-clone CI run at commit 4d363bb, and tt at 0.3 fF from `signoff sim signoff/rx.toml lane --corner tt` on the revised ladder and the transmitter without breakpoints, before the detector's last-stage loads were raised (codes −4/32, −6/32, 0 and 15).

| Figure | ss, cwire 0.15 fF | ss, cwire 0.3 fF | tt, cwire 0.15 fF | tt, cwire 0.3 fF |
|---|---|---|---|---|
| Eye height (mVppd) | 122.9 | 122.9 | 160.5 | 117.0 |
| Eye width (UI) | 0.792 | 0.791 | 0.864 | 0.804 |

At ff with doubled wire load the model failed training in about 3 of 10 seeds, because the +1 level wandered between 10 and 12 threshold codes against a level minimum of 11 while settling (design note on training at ff with doubled wire load). The lane's deck at ss with doubled wire load needs 200 iterations a step of source stepping to find its operating point, and the lane at tt on the revised ladder more, so every lane deck gets 500 (design note on the lane's operating point with doubled wire load).

## Known limits of this cut

| Item | Status |
|---|---|
| Detector error | The five CI seeds read within 6.93% at tt and 9.03% at ff, but at ss seed 2 fails on the foot of the law and the other four read within 10.09% (see Detector). The three pilot shapes spread by 6.73 to 25.70% at equal peak against a budget of 2%, and the chain is flat within 16.92% at ss against 10%. |
| Tap search | The fixed factors kD+ and kD− do not follow each die's ratio of pilot D to pilot P, so the taps found move with the corner (Results) and would move with the die (design review, T6 and H4). |
| Logic's calibration | `rx_ctrl` still decodes with the tt law and fixed pilot D factors. The calibration of each die through the reference is built in `decode.py` and in the detector bench, not in the logic. |
| Error slicer offset at ss | 12.52 mV at ss on the 20 fixed seeds (clean-clone CI at commit 4d363bb), after three recorded attempts (design note on the error slicer's offset). |
| CTLE boost | The boost holds 6.19 to 6.68 dB at tt, ss and ff with the whole front end as load, because R, C and the tail current move together over the corners. At the crossed corners it does not (4.59 to 8.42 dB), and one attempt at a fix was not kept (`doc/notes/frontend-ctle-crossed-corners.md`). |
| Operating point | With no clock the clock buffer idles at mid-rail, where the operating point of the whole lane does not converge, so the lane deck starts ck and ckb from opposite rails (an initial condition, released at the first step) and gives source stepping 500 iterations a step. The pulse and ac decks start from the front end's operating point solved once without the channel. |
