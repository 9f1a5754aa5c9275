# laokeen receiver slice

laokeen receives 16 Gb/s NRZ (UI = 62.5 ps) from a backplane and delivers 8 data and 8 error bits at 2 GHz to the logic, which will make the last 1:2 to a 16-bit word at 1 GHz. The slice is half-rate. A fixed source-degenerated CTLE drives four StrongARM slicers, two for data and two for errors, clocked on both edges of an 8 GHz clock from a current-mode phase interpolator. A CMOS deserialiser brings the four 8 Gb/s streams down to 2 GHz. The design uses the ASAP7 low-threshold devices (`nmos_lvt`, `pmos_lvt`, l = 21 nm) at 0.7 V ±5% from 0 to 100 °C. Nothing is drawn, so every figure here comes from the schematic.

![Eye at the slicer input, long channel, typical corner](eye_long_tt.png)

The eye above is written by `make lane PLOT=doc/eye_long_tt.png` (python/laokeen/lane.py) from the typical-corner lane, and the channel plot below by `make doc/channel_loss.png` (python/laokeen/channel.py).

## Blocks

| Cell | Function | Ports | Design |
|---|---|---|---|
| rx_term | Termination and pad | padp padn vdd vss | 50 Ω per side to an on-chip common mode of 0.857·vdd (2.5 kΩ over 15 kΩ, 2 pF decoupling), 200 fF of pad and ESD capacitance per side |
| ctle | Fixed equaliser | inp inn outp outn vbn vdd vss | NMOS pair of 200 fins per side, split tails of 54 fins each (1.92 mA in all at tt), 190 Ω loads, 275 Ω and 330 fF between the sources (zero near 1.75 GHz) |
| bias | Reference currents | vbn_ctle vbn_pi vbn_pk vref en vdd vss | 22 µA from 21 kΩ into a 40-fin diode, mirrored to diode outputs that carry 20 µA per fin at tt, and a first-cut vref of about 0.35 V |
| slicer | Data and error slicer | inp inn thp thn clk q qb vdd vss | StrongARM with 100-fin input and threshold devices on a 12-fin tail, NAND SR latch. It evaluates while clk is high, and q is high when (inp − inn) − (thp − thn) > 0 |
| pi | Phase interpolator | ip in qp qn q0…q15 si sq outp outn vbn vdd vss | 16 units of 5 fins (about 100 µA each) steered between the I and Q pairs by switching mirror gates, a sign per axis, four 64-fin pairs with 220 Ω loads |
| clkbuf | CML to CMOS clock buffer | inp inn ck ckb vdd vss | Two chains of an AC-coupled (40 fF) inverter self-biased through 20 kΩ, then inverters of 3, 8 and 24 fins, with 1-fin keepers between the chains |
| latch | Deserialiser latch | d clk clkb q vdd vss | Transmission-gate latch with a clocked feedback gate, transparent while clk is high |
| div2 | Divide by two | clk clkb q qb qmb vdd vss | Dynamic master-slave divider, toggling on the falling edge of clk, no reset |
| deser_inv | Word-clock driver | a y vdd vss | 6-fin inverter |

The levels above the leaf cells are hand-written SPICE. `rx_afe` holds the termination, bias, CTLE and the four slicers. The data slicers and, until the ladder exists, the error slicers take their threshold from `mid`, the CTLE output common mode sensed through 20 kΩ per side. `rx_clk` holds the interpolator and the clock buffer. `rx_deser` retimes the odd streams on ck, splits each stream at 4 GHz (divider on ckb) and again at 2 GHz (divider on the 4 GHz clock), and drives `ck2g` from the 2 GHz divider's master. `rx_lane` joins the three with one supply pin for each energy group.

| rx_lane port | Direction | Function |
|---|---|---|
| padp, padn | in | Receiver pads, behind the off-chip coupling capacitors |
| ip, in, qp, qn | in | Quadrature 8 GHz bench clocks |
| q0 … q15, si, sq | in | Interpolator code, thermometer bits and axis signs (CMOS) |
| d0 … d7, e0 … e7 | out | Data and error bits, d0 the earliest in time |
| ck2g | out | 2 GHz word clock; d and e are stable from 165 ps before to 134 ps after its rising edge |
| en | in | Bias enable, high for on |
| vdd_term, vdd_bias, vdd_ctle, vdd_slc, vdd_pi, vdd_ckb, vdd_des, vss | supply | One supply per energy group |

## Normal operation

The interpolator code runs from 0 to 63 over one 125 ps period, 16 codes to a quadrant, and each code up delays ck by about 1.95 ps. The signs (si, sq) of the four quadrants are (0, 0), (1, 0), (1, 1) and (0, 1). A sign only changes on the step into a code whose axis carries no current.

The deserialiser gives eight consecutive bits in time order on d0 to d7 for every start state of its dividers. The start state only moves the word boundary. Each e bit is taken at the same instant as the d bit of the same index.

The bench transmitter is the link partner's model: a 3-tap FIR at 450 mVppd into a matched 100 Ω differential line, 50 Ω per side, 15 ps edges (20 to 80%) and a 200 fF pad. Its taps are in 1/32 steps, pre-cursor −4/32 to 0 and post-cursor −11/32 to +6/32. It sends idle, PRBS7 (x⁷ + x⁶ + 1) and two zero-mean pilots. Pilot P is +1, 15 idle, −1, 15 idle. Pilot D is −1, +1, 30 idle, so both pilots repeat every 32 UI and charge a peak detector at the same rate in each polarity. The bench clocks are sine waves of 0.1 V per side around 0.6 V behind 50 Ω per side, with Q lagging I by a quarter period.

The channels are the project's own RLGC fits of stripline with skin and dielectric loss, 8 ladder sections per leg behind a lossless line that carries up to 1.2 ns of the delay, and they claim compliance with no standard. Their fit is checked in ngspice against the exact line on every build: loss at 8 GHz within 0.1 dB, S21 within 0.2 dB to 16 GHz, pulse within 0.6% of its peak.

![Insertion loss of the three channels](channel_loss.png)

| Channel | Loss at 8 GHz (dB) | Use |
|---|---|---|
| ch_short | 4.0 | Short trace |
| ch_long | 14.0 | Backplane, every lane run |
| ch_24db | 23.9 | Training must report failure (model, not built yet) |

## Lane bench

The `lane` bench of `signoff/rx.toml` runs at each corner on the transistor cells, with nothing ideal in or between the blocks. It first characterises the front end: the CTLE's AC response from the pad with the four slicers as its load, and the pulse response at the slicer input for a full-swing 1 UI pulse through the short and the long channel. It then sets the transmitter taps by zero-forcing the first pre- and post-cursor of the long channel's pulse, rounded to the transmitter's steps. It sweeps every fourth interpolator code on the transistor clock path (interpolator, clock buffer, slicer clock load and the bias cell), interpolates between them, and chooses the code whose ck edge lands nearest the centre of the eye predicted from the equalised pulse. These two steps stand in for the training logic and the CDR, which are not built yet.

The lane transient then carries a PRBS7 through the bench transmitter, the long channel, the 100 nF coupling capacitors and `rx_lane`. The bits are read from d0 to d7 at each rising edge of ck2g, once the first PRBS bits have passed the deserialiser, and compared with the PRBS at its best alignment. The eye is measured on the differential waveform at the slicer input against the symbols sent, over every whole-UI delay and 64 phases per UI. The energy per bit counts the CTLE, slicers, interpolator, clock buffer, deserialiser and bias from their own supply pins. It leaves out the termination divider and the bench clocks, and the detector, which is not built.

Note that the simulated devices are noiseless. A run of a few hundred bits with no error shows that the lane works and what margin it has, and proves no low error rate.

## Results

Every figure comes from the schematic and was made by the `lane` bench of `signoff run signoff/rx.toml` at the corner named (tt: tt models, 0.70 V, 25 °C; ss: ss models, 0.665 V, 100 °C, resistors and capacitors +15%; ff: ff models, 0.735 V, 0 °C, resistors and capacitors −15%).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 of 264 | 0 of 264 | 0 of 264 |
| Eye height at the slicer input (mVppd) | at least 40 at ss | 148.8 | 140.7 | 129.6 |
| Eye width at the slicer input (UI) | at least 0.35 at ss (stretch 0.45) | 0.869 | 0.844 | 0.869 |
| Energy per bit (pJ) | at most 0.6 at tt | 0.177 | 0.130 | 0.244 |
| CTLE boost at 8 GHz over DC, slicers as load (dB) | 6 to 7 | 6.89 | 6.37 | 6.46 |
| CTLE DC gain (dB) | −3 to 0 | −0.87 | −1.60 | −0.57 |
| Short channel zero-tap h1/h0 | at least −0.23 | −0.191 | −0.138 | −0.190 |
| Transmitter taps, pre and post (32nds) | | −2, −5 | −2, −6 | −2, −5 |
| Interpolator code | | 35 | 30 | 6 |
| Bench CPU time per simulated bit (s) | about 1.5 at tt | 1.47 | 1.41 | 1.44 |

The eye height is the largest opening at the slicer input when each phase is held to the least opening within a 1/8 UI aperture around it. The StrongARM input devices kick the CTLE output by about 15 mV as they regenerate, a glitch about 4 ps wide that falls at the eye centre once the interpolator puts the clock there, and the aperture keeps it from counting as margin. Runs of the same decks by `python -m laokeen.lane` without the aperture read 192, 156 and 180 mVppd at tt, ss and ff. The eye width is measured between the zero crossings of the opening, with no aperture.

| Supply group | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| CTLE | 1.340 | 0.959 | 1.887 |
| Slicers (four) | 0.249 | 0.204 | 0.312 |
| Interpolator | 0.967 | 0.697 | 1.365 |
| Clock buffer | 0.103 | 0.086 | 0.134 |
| Deserialiser | 0.059 | 0.055 | 0.066 |
| Bias | 0.107 | 0.080 | 0.146 |
| Total | 2.825 | 2.081 | 3.910 |

The energy per bit is the total divided by 16 Gb/s. The termination divider and the bench clocks are left out, and the detector is not built.


## Doubled wire load

With every wire load doubled (cwire = 0.3 fF) at ss, the lane makes no error in 264 bits, with an eye of 143.4 mVppd and 0.844 UI against 140.7 mVppd and 0.844 UI at the nominal load (`signoff run`, lane bench, schematic). The difference in height is within the spread that a one-code change of the interpolator gives (code 27 against 30), so the wire load moves the eye by less than the measurement resolves. The detector error with doubled wire load is not measured, because the detector is not built.


## Not built yet

The training path, the logic and the model are planned as below, and each stands in `signoff/pending` until it is built. The rules listed here came out of the design review (`doc/design_review.rst`) and bind the design of each part.

| Part | Plan | Rules from the review |
|---|---|---|
| pkdet | Differential peak detector with reset, enable, input polarity and two ranges (×1 and about ×0.4), biased from vbn_pk, at most 5 fF per side on the CTLE | Gain ahead of the rectifier, so that a 40 mVppd pilot reads within 10% at ss, with readings decoded by the detector's simulated law (D1). The pkdet bench compares pilot P and pilot D at equal peaks (D2). Each mismatch seed solves for the hold with zero net drift per pilot period, from above and below, for idle and pilot (D5). |
| cmp | StrongARM comparator for the detector, at 1 GHz, offset sigma at most 1 mV | |
| ladder | Signed 6-bit string from vref with two tap selectors | The fine 1 mV steps reach at least −8 mV (D6). The threshold selector has its own 64 coarser taps reaching above about 280 mV (D3). |
| rx_ctrl | Sequencer, pilot reading and tap search, dLev, CDR filter, PRBS7 checker, registers | Every interpolator code change, the scan and the return included, is one step modulo 64 at the loop's rate (D4). A baseline read at code 0 fails training (D6). Its PRBS7 checker uses the recurrence of the bench transmitter (b[n] = b[n−6] xor b[n−7]). |
| model | Real-number SystemVerilog model with parameters from block simulations | |

## Known limits of this cut

| Item | Status |
|---|---|
| Slicer offset | A 20-seed mismatch run of the slicer at tt gave a sigma of 4.2 mV, 12.6 mV at 3 sigma against the specification's 12 mV. That run was a scratch script, so the figure is an estimate, and the offset bench is pending. |
| CTLE boost | 6.19 to 6.89 dB over tt, ss and ff with the slicer clocks held low and held high, from `benches/ctle_ac.sp`. It stays in its window because R, C and the tail current move together over the corners; the boost alone moves by ±0.8 dB for a ±30% change of the degeneration capacitor. |
| vref | Moves −1.2% at ss and +0.5% at ff against tt, and ±2.0% with the supply alone at tt. The ladder that uses it is not built. |
| Operating point | With no clock the clock buffer idles at mid-rail, where the operating point of the whole lane does not converge. The lane deck therefore starts ck and ckb from opposite rails (an initial condition, released at the first step). |
