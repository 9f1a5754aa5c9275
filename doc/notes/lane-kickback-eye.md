# Slicer kickback in the eye measurement

The first corner runs reported a typical-corner eye of 192 mVppd. A sweep of the opening against phase showed a smooth maximum of about 165 mV, a dip to 146 mV where the slicers start to evaluate, and then a spike about 4 ps wide at 192 mV while they regenerate. The StrongARM input devices kick the CTLE output by about 15 mV as they fire, and with the interpolator code placed at the eye centre this falls right at the centre. The spike comes after the decision, so it is no margin.

The eye height is now the largest opening when each phase is held to the least opening within a 1/8 UI aperture around it. A glitch narrower than the aperture adds nothing, and the dip before it still counts. The typical-corner figure fell to 149 mVppd. The eye width is still measured from crossing to crossing without the aperture. Isolating the slicer inputs from the CTLE would remove the kickback itself and is left for the slicer's next revision.
