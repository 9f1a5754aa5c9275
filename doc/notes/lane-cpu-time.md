# Lane CPU time

The first whole-lane transient at tt took 626 CPU seconds for 217 simulated bits (2.9 s a bit) with 0.5 ps steps, and the full 64-code interpolator sweep took about 6 s a code on top. The step was raised to 2 ps. On the same deck, 0.5 ps and 2 ps steps gave 175.2 and 173.7 mVppd of eye height (before the aperture described in lane-kickback-eye.md), the same eye width to 0.001 UI and no bit errors. The interpolator is now swept at every fourth code in one transient, with the phase of the codes between interpolated, and it is biased from the bias cell as in the lane. A tt run now takes about 430 CPU seconds for 313 simulated bits, 1.4 s a bit for the whole bench and 1.1 s a bit for the lane transient alone.

The 2 ps step was checked once more on the final tt deck, with the aperture: 1 ps gave 146.9 mVppd and 2 ps 148.8 mVppd, with the same eye width and no errors in 264 bits either way.
