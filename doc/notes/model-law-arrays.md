# Detector laws held in flat arrays

The model first held each detector law in an unpacked array of queues indexed by pattern, range and polarity. Verilator 5.046 builds that without a warning but appends to the wrong element: after loading, the range 1 law of pilot P held the points of three laws, and a probe reading in range 1 came out at the range 0 code (33 against 18, `tests/test_model.py`, model probe). The laws now sit in fixed two-dimensional real arrays with a point count each, at most 64 points a law. The associative array of queues that holds the params file as read is not affected. The probe tests read laws of both pilots, two ranges and both polarities, so a law taken from the wrong element fails them.
