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
     - no (pending ``rx_ctrl``, ``model``)
   * - R2
     - Pilot P as a lone +1 every 16 UI has a mean that the coupling capacitors remove, so rP reads low against the idle baseline and the post tap stops short.
     - blocks training
     - Both pilots have zero mean. The bench transmitter sends pilot P as +1, 15 idle, -1, 15 idle.
     - Pattern tests of the bench transmitter (zero mean of every pilot), and the model bench with the coupling capacitor in the pulse.
     - transmitter yes, model no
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
     - detector ranges yes (three). Logic no (pending ``rx_ctrl``)
   * - R6
     - A CTLE boost above 7 dB over-equalises the short trace beyond what the +6/32 post tap can undo.
     - blocks trained_short
     - Boost 6 to 7 dB at every corner. The short channel's zero-tap h1/h0 must be at least -0.23.
     - The lane bench prints ctle_boost_db (with the four slicers as load) and short_h1_h0 from its own characterisation at every corner.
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
     - partly: CI runs five seeds at every corner with the 20 mV pilots in one polarity. The full bench takes about 45 minutes a seed (pending ``pkdet_bench_scope``)
   * - R9
     - One interpolator step every 4 ns tracks 488 ppm, not the 600 ppm first written.
     - minor
     - Text corrected.
     - cdr_slips rows at +200 and -200 ppm.
     - no (pending ``model``)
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
     - ladder yes: 368.5, 318 and 419 mV at code 63 at tt, ss and ff. Model no (pending ``model``)
   * - D4
     - Loading the best code straight after the phase scan can jump 180 degrees and put a runt pulse on ck, which clocks the dividers, the deserialiser and rx_ctrl itself.
     - blocks lock
     - Every interpolator code change, the scan and the return included, is one step modulo 64 at the loop's rate (at most 32 steps, 128 ns, for the return).
     - Logic-bench assertion that consecutive codes differ by at most one step.
     - no (pending ``pi_code_single_step``)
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
     - ladder yes (8 fine steps below zero, to -16 mV). The failure on a baseline at code 0 belongs to the logic (pending ``ladder_baseline_range``)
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
     - yes: monotonic, 368.5, 318 and 419 mV at code 63 at tt, ss and ff. The crossing of ss devices with low resistors reaches 260 mV (pending ``crossing_threshold_reach``)
   * - F4
     - With gain ahead of the rectifier the short trace's readings clip in both ranges.
     - blocks trained_short
     - A third range. The ranges are a capacitive divider at 1, 0.36 and 0.125 of the gain, so 311 mV stays below the top code.
     - ``make pkdet-law`` from 20 to 311 mV in each range and polarity.
     - law yes at tt, ss and ff; model trained_short not built (pending ``model``)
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
     - The lane at every corner, which prints the CTLE's boost and the short channel's h1/h0.
     - yes: see the datasheet's results
