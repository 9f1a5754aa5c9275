# Law fit at ss with doubled wire load

The clean-clone CI run of this cut (`signoff run signoff/rx.toml`, commit c0e19e5) stopped the lane at ss with every wire load doubled in its characterisation. The detector's first pilot P solve (15 mV) read so little that the start of the next solve, predicted by fitting the tt law's shape to that one point, needed a peak scale below the fit's grid of 0.2 to 5, and the fit raised. The row it feeds is a stretch row, so CI only noted it.

The grid now reaches down to 0.05 at the same ratio between points, so every fit that ended inside the old grid picks the same scale. A start that still finds no fit falls back to the last point's ratio to the tt law, because it only sets where the solve begins. The characterisation at ss with cwire = 0.3 fF then ran to its end (schematic, `characterise.characterise` with the long channel alone on a standalone ss header with `.param cwire=3e-16`). Pilot P read 1.23 mV above idle at 15 mV of peak, 4.10 mV at 22.5 mV and 8.69 mV at 30 mV, and the one-point fit that had raised now gives a peak scale of 0.141. The lane itself was not run again at that load after the change.
