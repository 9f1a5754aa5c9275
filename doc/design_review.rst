Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the requirements, and every finding was fixed in the plan without easing a limit. A second reading of the plan found six more cases (D1 to D6), each worked through by hand and not simulated. The first lane was then reviewed by reading its netlists and benches and by short runs of the project's own benches, and the revised training path by hand calculation (F1 to F8). The table keeps the failing case, its severity, the fix and the test or run that covers it. A coverage entry marked "pending" names a key of ``signoff/pending``, where the part is listed until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A tap search that ends at a range limit was counted as a training failure, although the dielectric-heavy long channel wants pre at -4/32 and the short trace post at +6/32.
     - blocks training
     - A search may end at a limit with a status bit. Training fails only when rP after the search is under its minimum register or a state times out.
     - Model rows trained_short, trained_long and train_fail_24db at every corner, and logic-bench cases with a code held at each limit.
     - yes: the model rows trained_short and trained_long at tt, ss and ff, and the logic-bench cases post_at_plus_limit, post_at_minus_limit and pre_at_limit
   * - R2
     - Pilot P as a lone +1 every 16 UI has a mean that the coupling capacitors remove, so rP reads low against the idle baseline and the post tap stops short.
     - blocks training
     - Both pilots have zero mean. The bench transmitter sends pilot P as +1, 15 idle, -1, 15 idle.
     - Pattern tests of the bench transmitter (zero mean of every pilot), and the model bench with the coupling capacitor in the pulse.
     - yes: the bench transmitter, the model bench with the coupling capacitors in the characterised pulse, and the logic-bench case dc_coupled, whose codes equal those of the AC-coupled run
   * - R3
     - A purely geometric ladder has no tap near zero, so a 40 mVppd pilot reads 43% low after baseline subtraction.
     - blocks pkdet_error
     - Signed ladder with 1 mV steps from -4 to +23 mV and geometric steps above, decoded at step centres, and a comparator cell of its own.
     - pkdet bench at 40, 60 and 250 mVppd with seeds of both offset signs.
     - ladder and comparator yes (2 mV fine steps from -16 to +30 mV, 4.3% geometric steps to 160 mV). Readings of both offset signs missed (pending ``rx:spec:pkdet_error``)
   * - R4
     - A ladder hung from vdd moves 5% with the supply while the logic decodes with the nominal table.
     - blocks pkdet_error
     - The string hangs from vref of the bias cell, held to 2% over corners and supply.
     - pkdet_error at ss and ff, and a ladder operating point per corner.
     - yes: the reading string's full scale moves -1.26% at ss and +0.54% at ff against tt (``python -m laokeen.ladder op``)
   * - R5
     - Short-trace pilots over-range the detector, and a ramp that never flips ends only at a time-out.
     - blocks trained_short
     - A second detector range of about x0.4, and a six-step successive approximation that always ends.
     - pkdet bench at 620 mVppd in the low range, and logic-bench cases with clipped readings and a stuck comparator.
     - yes: three detector ranges, and the logic-bench cases over_range, cmp_stuck_0 and cmp_stuck_1, each ending without a hang
   * - R6
     - A CTLE boost above 7 dB over-equalises the short trace beyond what the +6/32 post tap can undo.
     - blocks trained_short
     - Boost 6 to 7 dB at every corner. The short channel's zero-tap h1/h0 must be at least -0.23.
     - The lane bench prints ctle_boost_db (with the four slicers as load) and the model bench short_h1_h0, each from its own characterisation at every corner.
     - yes: 6.37 to 6.89 dB and -0.14 to -0.19 over tt, ss and ff
   * - R7
     - Two slicer input pairs with a 3 fF input budget give about 12.5 mV of offset at 3 sigma, over the 12 mV limit.
     - blocks slicer offset rows
     - About 100 fins per slicer input device (5 fF), and a CTLE sized to drive about 30 fF per side within 2.0 mW.
     - Offset bench at every corner, and the lane eye at ss with the slicers as sized.
     - offset bench yes: data slicer 10.91, 11.01 and 10.75 mV at tt, ss and ff with the revised slicer (F6), and the lane's eye at ss (datasheet)
   * - R8
     - A full detector reading for 20 seeds costs 40 to 200 CPU minutes per corner, past the run limit.
     - blocks pkdet_error in CI
     - Five fixed seeds in CI (see D5 for how each seed starts), the 50-seed sweep as a make target, and the doubled-wire detector row at ss only.
     - A timed pkdet run at tt, then the whole of CI inside 30 minutes.
     - partly: CI runs five seeds at every corner with the 20 mV pilots in one polarity. The full scope ran once at tt (``make pkdet-sweep``, five seeds, 40 CPU minutes) and read up to 100% off (pending ``rx:spec:pkdet_error``)
   * - R9
     - One interpolator step every 4 ns tracks 488 ppm, not the 600 ppm first written.
     - minor
     - Text corrected.
     - cdr_slips rows at +200 and -200 ppm.
     - yes: the model rows cdr_slips_plus and cdr_slips_minus at tt, ss and ff
   * - R10
     - The detector had no bias pin.
     - minor
     - ``vbn`` added to pkdet. The bias cell drives ``vbn_pk``.
     - The lane netlist's connectivity.
     - yes: ``pkdet`` takes ``vbn_pk`` in ``rx_afe``
   * - D1
     - A plain rectifier at 100 C raises its current at most e-fold per 32 mV, so a 40 mVppd pilot that peaks once in 32 UI lifts the hold by about 0.4 mV over the idle baseline, far from the 20 mV reading that the ladder and decode table assume.
     - blocks pkdet_error
     - The detector gets gain ahead of its rectifier, and readings are decoded with the detector's simulated law. A 40 mVppd reading at ss must be shown before the pilots, ladder and model are fixed.
     - pkdet bench at 40 mVppd at ss.
     - gain yes. A 20 mV pilot lifts the hold 44.7 mV at tt but 13.8 mV at ss (pending ``pkdet_small_pilot_gain``)
   * - D2
     - Pilot D as -1, +1, 14 idle charges the detector twice as often as pilot P, so at equal peaks D reads up to Vt ln 2 (22 mV at 100 C) higher, and both cursor errors come out negative on a perfectly equalised channel.
     - blocks training
     - Pilot D repeats every 32 UI as -1, +1, 30 idle, so both pilots charge each polarity at the same rate. The bench transmitter sends it so.
     - Pattern tests of the bench transmitter, and a pkdet bench comparison of P and D at equal peaks.
     - transmitter yes. Pilot D reads 15% low against pilot P at 20 mV at tt, from the gain chain's bandwidth (pending ``pilot_peak_rate``)
   * - D3
     - The error threshold tops out near 158 mV, below the short trace's trained +1 level (159 to 225 mV), so every error bit for a 1 reads high and the Mueller-Muller votes average zero.
     - blocks lock on the short trace
     - The threshold selector gets its own 64 coarser taps reaching above about 280 mV. The reading selector keeps its fine taps.
     - Ladder operating point of the top threshold tap, and model trained_short with lock.
     - yes: 368.5, 318 and 419 mV at code 63 at tt, ss and ff, and the model row trained_short with lock at every corner
   * - D4
     - Loading the best code straight after the phase scan can jump 180 degrees and put a runt pulse on ck, which clocks the dividers, the deserialiser and rx_ctrl itself.
     - blocks lock
     - Every interpolator code change, the scan and the return included, is one step modulo 64 at the loop's rate (at most 32 steps, 128 ns, for the return).
     - Logic-bench assertion that consecutive codes differ by at most one step.
     - yes: the model asserts every code change, and the logic-bench case pi_two_step_fault shows that the assertion fires on a two-step jump
   * - D5
     - A mismatch seed started from the nominal settled hold barely moves in a short run, so a seed whose hold would settle 20% low reads almost no error.
     - blocks pkdet_error
     - For each seed, short runs from holds above and below nominal give the hold with zero net drift per pilot period, for idle and pilot, before the reading.
     - pkdet bench with the drift solve per seed.
     - yes: every ``pkdet`` bench seed solves its own idle, reference and pilot holds
   * - D6
     - With a detector pair of at most 100 fins and the comparator, the idle baseline sigma is about 2.3 mV, so the -4 mV end of the ladder clips about 4% of parts in each polarity and a -3 sigma part reads 15% wrong.
     - blocks pkdet_error yield
     - The 1 mV steps reach at least -8 mV, taking codes from the top of the reading range, and a baseline at code 0 fails training.
     - pkdet bench with seeds past 3 sigma, and a logic-bench case with a baseline at code 0.
     - yes: 8 fine steps below zero (to -16 mV), and the logic-bench case baseline_bottom, which fails training with cause 2
   * - F1
     - One decode table taken from the tt law cannot hold the detector at ss, because the rectifier's pilot penalty moves about 30 mV in the hold domain from 25 to 100 C, and a gain mirrored from the bias cell moves by -16 to -31% at ss.
     - blocks pkdet_error
     - The gain stages take their current from a constant-gm core inside ``pkdet``, so each gain is close to a ratio of resistors. A reference pulse from vref, 1 UI in 32, is read once after reset per polarity and rescales the tt law (``decode.decode``).
     - ``make pkdet-law`` at tt, ss and ff, and the ``pkdet`` bench with the decode that the logic will use.
     - law yes, ``pkdet_error`` missed (pending ``rx:spec:pkdet_error``): at ss a 20 mV pilot lifts the hold 13.8 mV against 44.7 mV at tt, and the reference reads 2.7 mV against 43.7 mV, so the correction fails on the foot of the law
   * - F2
     - A baseline decoded before subtraction, and multiplied by the gain ahead of the rectifier, turns a 20 mV pilot into a 59% error and needs 88 fine taps.
     - blocks pkdet_error with mismatch
     - The gain chain is auto-zeroed while ``rst`` is high. The decode subtracts the baseline's tap from the reading's tap at their step centres before the law is applied.
     - ``tests/test_decode.py``, and each seed's baseline printed by the ``pkdet`` bench.
     - yes: baselines at code 8 (1.0 to 1.6 mV above zero) on the first tt seeds
   * - F3
     - Threshold taps hung from vref leave the error slicers' threshold pair cut off, so the threshold reaches 6 to 27 mV against the short trace's +1 level of 159 to 225 mV.
     - blocks lock on the short trace
     - A threshold string of its own in the ladder, centred on ``mid`` by a loop, with thp - thn = 2(vdd - mid) code/63. The slicer sums the threshold in its preamplifier on two tails.
     - Threshold against code of the error slicer at tt, ss and ff (``make threshold-sweep``).
     - yes: monotonic, 368.5, 318 and 419 mV at code 63 at tt, ss and ff. The crossing of ss devices with low resistors reaches 257 mV, where the short channel's dLev settles at 106 to 131 mV in the model characterised at that crossing
   * - F4
     - With gain ahead of the rectifier the short trace's readings clip in both ranges.
     - blocks trained_short
     - A third range. The ranges are a capacitive divider at 1, 0.36 and 0.125 of the gain, so 311 mV stays below the top code.
     - ``make pkdet-law`` from 20 to 311 mV in each range and polarity.
     - yes: the law from 20 to 311 mV at tt, ss and ff, the model row trained_short at every corner, and the logic-bench case over_range
   * - F5
     - vref cannot drive a string that settles within one SAR step into the comparator.
     - blocks the reading
     - A two-stage buffer on vref drives the reading string (8 kOhm), and the selector switches are sized for the comparator's kickback.
     - Reading-tap settling into the ``cmp`` cell at ss (``python -m laokeen.ladder settle``).
     - yes: worst step 0.16 mV from its final value within 0.95 ns at ss
   * - F6
     - The first slicer read 12.6 mV of offset at 3 sigma over 20 seeds at tt against the 12 mV limit.
     - blocks slicer_offset_data and slicer_offset_error
     - A resistor-loaded preamplifier of two 160-fin pairs on two tails ahead of the StrongARM, with Miller cancellation on the inputs.
     - ``offset`` bench at every corner (20 seeds) and ``make offset-sweep`` (200 seeds at tt).
     - data slicer yes (10.91, 11.01 and 10.75 mV). Error slicer met at tt and ff, missed at ss with 12.83 mV after three recorded attempts (pending ``rx:spec:slicer_offset_error``)
   * - F7
     - The four slicers kick the CTLE output by about 15 mV as they regenerate, so the detector sees spikes three quarters the size of a 20 mV pilot.
     - blocks pkdet_error and training
     - The slicer's preamplifier isolates the StrongARM from the CTLE output.
     - ``benches/slicer_figures.sp`` behind 190 Ohm, and the ``pkdet`` bench with the four slicers clocked at 8 GHz on the detector's input.
     - yes: 0.05 mV differential and 2.3 mV common-mode kickback at tt, against 0.63 and 5.0 mV for the first slicer
   * - F8
     - No device set its junction area and perimeter, so drains such as the CTLE output missed several fF.
     - blocks the lane rows' validity and R6's window
     - One rule per fin from the kit's design rules, set in the project's device symbols (datasheet, Devices).
     - The lane at every corner, which prints the CTLE's boost, and the model bench, which prints the short channel's h1/h0.
     - yes: see the datasheet's results

Training on the model
---------------------

The logic and the model brought two faults of the training plan to light, T1 and T2, which changed the plan. The changed plan was then given, with the requirements and the detector's simulated laws, to one reviewer who had no part in it and who worked cases by reading, numpy estimates and runs of the model (T3 to T6). The figures come from the model with parameters from the schematic at each corner, and from its assumed noise of 1 mV rms, 0.5 ps rms jitter and 0.5 mV rms on each comparator decision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - T1
     - The detector reads pilot D's positive peak like pilot P at 0.82 to 0.90 of its peak and its negative peak at 0.90 to 0.96, because the chain's own bandwidth adds a post-cursor to the -1, +1 pair. Comparing raw codes, the search drove the long channel at tt to pre -2/32 and post -7/32 with a 133.3 mVppd eye, against -1/32 and -4/32 and 173.0 mVppd with equal laws.
     - blocks the trained eye
     - The search compares decoded peaks, with pilot D's multiplied by kD+ = 1 + 5/32 in the positive polarity and kD- = 1 + 2/32 in the negative one (READING register). Both readings of a difference stay in one range and polarity, and the decode table now takes part in the codes.
     - The logic-bench cases short and long, the model row trained_long at every corner, and the lane's eye on the logic's codes.
     - yes
   * - T2
     - At ss the reference reads 2.26 mV above idle on the foot of its law (42.8 mV at tt), which gives a scale of about 6.6 and readings far too high, and the first logic failed training on it at ss.
     - blocks every model row at ss
     - A reference at or below its baseline, at the top code, or with a scale outside 0.5 to 2.0 is refused. The decode then keeps scale 1, STATUS bit 13 is set, and training goes on. ``decode.py`` takes the same window.
     - The logic-bench case reference_out_of_window, the model rows at ss, and ``tests/test_decode.py``.
     - yes
   * - T3
     - The window passes a reference that reads half its due, and the 24 dB channel then trains at tt and ff, with rP of 50.0 and 49.4 mV against the 45 mV minimum.
     - blocks train_fail_24db on such a die
     - The 24 dB failure is decided on dLev, which the error slicers measure against the threshold string. Training fails when the threshold code is under the level minimum (11 codes) once the loop has settled. rP stays as a minimum of 16 mV for a dead detector or channel. An rP minimum of 45 mV kept between the two channels' rP at tt, ss and ff was tried as well, with the level minimum as a second check, and failed the long channel with every wire load doubled at ss, where its rP decodes to 43.1 mV.
     - The logic-bench case fail_24db_reference_low, and the model row train_fail_24db at every corner.
     - yes: settled codes over 8 seeds are 5 to 8 for the 24 dB channel and 14 to 19 for the long one at tt, ss and ff, and 8 and 17 at ss with doubled wire load (seed 1)
   * - T4
     - The rP figures that set the 45 mV minimum were out of date. Over 8 seeds the minimum lay 19.7% above the 24 dB channel's largest rP and 17.6% below the long channel's smallest.
     - minor
     - Superseded by T3, whose margins are recorded per corner.
     - Model runs over seeds 1 to 8 at tt, ss and ff.
     - yes
   * - T5
     - With the reference refused, every ss reading decodes 33 to 46% low, so the detector's reading error cannot meet 10% at ss with this decode, and ``decode.py`` had no window, so the detector bench applied a scale that the logic never uses.
     - blocks pkdet_error at ss
     - ``decode.py`` takes the logic's window. A reference read at two amplitudes (about 20 and 60 mV), fitting a gain and an offset, would hold the ss law within 0.2% in range 0 and 2.6% in range 1 on the simulated laws. It is not built.
     - The detector bench at ss with the logic's decode.
     - window yes. Two-point reference no (pending ``rx:spec:pkdet_error``)
   * - T6
     - At ss the fixed kD factors do not balance the search at zero cursor, so the long channel trains to -2/-7, -2/-6 or -3/-5 (133.9 to 146.3 mVppd) against 156.7 mVppd at -1/-5, depending on the detector noise seed.
     - minor: the eye stays far above 40 mVppd
     - None. The two-point reference of T5 would remove the part that comes from the law's shape, and a probe whose decoded difference lies within two steps could be read three times.
     - The model row trained_long and the lane's eye at ss.
     - recorded

Review of the release
---------------------

The release was reviewed by a clean-clone CI run, by reading the detector, the logic and the model, by runs of the built model binary with its detector parameters moved within the spread of the detector sweep, and by a run of the committed detector on pilots with the channels' equalised pulse shapes (H1 to H8). The revised plan was then given with the requirements to a second reviewer with no part in it, who worked by reading and numpy models of the pulses, followers and logic (H10 to H14). The detector, the ladder, the decode and the detector bench were rebuilt on it. The logic's calibration of each die and the model's die layer are not built yet, and each finding that waits for them stands in ``signoff/pending`` under the key named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - H1
     - The first detector read a pulse's width as much as its peak. At tt a 20 mV pilot P held 44.8 mV above idle as a rectangle, 26.6 mV with the long channel's equalised pulse and 29.2 mV with the short trace's, and every law and bench used rectangles.
     - blocks pkdet_error, and made the model's detector read the long channel up to 2.7 times too high
     - A chain flat to 12 GHz and a fast peak-hold ahead of the slow rectifier. The detector bench and the characterisation build the pilots from the channels' equalised pulses.
     - ``make pkdet-shape`` (Detector shape sensitivity), the detector bench with both shapes at every corner, and the characterisation's pilots shaped by the long channel's pulse.
     - yes. The shapes read within 8.79% at tt, 25.70% at ss and 6.73% at ff against 2% (pending ``pkdet_shape_sensitivity``)
   * - H2
     - The reference was a capacitor ratio to device capacitance, driven weakly, and read 2 to 67 mV over five tt seeds.
     - blocks pkdet_error
     - A reference string on a buffered vref with 15 amplitudes, switched onto the detector's input through switches equal to the signal's.
     - ``make ladder-reference`` (Ladder reference amplitudes) at every corner and supply end, with the droop during the detector's own pulses.
     - yes. Ratios hold within 0.22%, but vref follows the supply and the amplitudes reach −3.67% to +3.37%, and pilot D's pulses droop them by up to 1.73% (pending ``reference_amplitude``)
   * - H3
     - The DC-coupled chain amplified its stages' offsets, so its gain ran from 2.1 to 11.3 over five tt seeds.
     - blocks pkdet_error with mismatch
     - Stages AC-coupled to one another on a constant-gm core.
     - The detector bench prints each seed's chain gain and last-stage operating point.
     - yes. The core's current spread under mismatch was estimated by hand at about 15% at 3 sigma, not simulated. The rectifier's and the replica's amplifiers now have 96-fin pairs on 128-fin mirrors, which cut the idle baseline's spread from σ = 20.2 to 4.0 mV over 25 tt seeds, and no bench seed's baseline leaves the reading string's fine steps (pending ``pkdet_error`` for the reading error at ss)
   * - H4
     - Fixed pilot D factors make the trained taps depend on each die's ratio of pilot D to pilot P.
     - blocks trained_long on real dies
     - The die calibrates a table per range, polarity and pattern, and pilot D decodes through its own. ``decode.py`` does so. The logic still uses kD.
     - Logic-bench cases at the sweep's extreme dies, and the model bench on eight dies a corner.
     - no (pending ``logic_die_calibration``)
   * - H5
     - The 24 dB verdict sampled a dithering dLev once, and a failed lock left trained set.
     - blocks train_fail_24db
     - The verdict on dLev averaged over at least 64 windows, trained only with locked, fail clears both.
     - Logic-bench case on the 24 dB channel with pilot D read high, seeds 1 to 20.
     - no (pending ``logic_level_verdict``)
   * - H6
     - The model held only the nominal tt detector, on which the logic's constants were tuned.
     - makes the model rows say nothing of real dies
     - A die layer drawn from the recorded detector sweep.
     - The model bench's worst die at every corner.
     - no (pending ``model_die_layer``)
   * - H7
     - A data path stuck at 0 trained and locked.
     - production escape
     - A run of eight or more equal bits is an error, and the level verdict needs a minimum count of ones.
     - Logic-bench cases with data stuck at 0 and at 1.
     - no (pending ``logic_stuck_data``)
   * - H8
     - The logic-bench case pi_two_step_fault could not fail on any logic.
     - bench integrity
     - The case moves to the model's own tests, and a planted patch in ``cdr.sv`` shows the assertion.
     - The patch as a test of the logic bench.
     - no (pending ``logic_single_step_patch``)
   * - H9
     - Work kept on a branch never lands.
     - lost work
     - Unfinished work is finished on main or recorded in a note.
     - none
     - not applicable
   * - H10
     - A plain follower cannot catch a short peak and stretch it at once, because its decay current also sets its transconductance.
     - blocks pkdet_error
     - An amplifier comparing input and hold drives the follower, which decays at about 0.1 mV/ps. Its gain reaches 4 to 9 at the low common mode (not 10), and a 3 fF feedforward capacitor from a pair of its own carries the edges around it.
     - ``make pkdet-shape`` at every corner.
     - yes, limit missed as under H1
   * - H11
     - A single reference pulse in 32 UI reads 3% low through the coupling, a table point carries a whole quantisation step, and vref and droop each had their own share.
     - blocks pkdet_error
     - Reference patterns as pilot P and pilot D (zero mean), reading steps of at most 4% (3.97% built), every reading and table point the mean of four conversions.
     - The detector bench with each seed's own calibration, and the ladder's reference record.
     - yes in ``decode.py`` and the detector bench. The logic's four conversions wait for its calibration (pending ``logic_die_calibration``)
   * - H12
     - Calibration points 1.6 apart left every range top extrapolated, and a range used on the 24 dB channel was never calibrated.
     - blocks pkdet_error and the dLev start
     - 15 amplitudes 1.25 apart, a range calibrated the first time a reading lands in it, and a reading above the largest calibrated amplitude read again in the next range.
     - ``tests/test_decode.py``, the detector bench, and logic-bench cases that print every range calibrated.
     - yes in ``decode.py`` and the bench. The logic's part is pending (``logic_die_calibration``)
   * - H13
     - A run of seven equal bits counted as an error fails good PRBS7.
     - blocks every training and lock row
     - A run of eight or more equal bits is the error.
     - Logic-bench cases with good PRBS7 on both channels and with stuck data.
     - no (pending ``logic_prbs_run_length``)
   * - H14
     - CI would pass its CPU budget.
     - blocks CI on a two-core machine
     - The flow routes on up to four threads with padded cells and M2 and M3 derated, the circuit fault moves to the return-loss bench, and the lane characterises only the channel it trains on. The detector's runs thin their pilots' points, each solve starts from what the points before it predict, the detector bench solves by Newton steps at the die's own slope and starts each baseline from the idle operating point, the front end's operating point is solved once a characterisation, the pulse, interpolator and lane decks run at 4 ps, and the ladder's selectors use 518 transistors instead of 818. The layout is built beside the unit tests before signoff starts, the detector bench finds the comparator's offset on short staircases, and the lane's transmitter sets no breakpoints.
     - CI's printed CPU total.
     - yes, but the clean-clone CI took 230 CPU minutes and 42.6 minutes against 150 and 30 after three recorded attempts: the detector bench takes 17 to 21 CPU minutes a corner and the layout 57.6 (pending ``ci_cpu_total``)
