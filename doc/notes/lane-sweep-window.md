# Interpolator sweep window held one clock edge

The lane at ss with every wire load doubled stopped in its interpolator sweep at code 28 ("too few reference or clock edges in the window", `signoff sim signoff/rx.toml lane --corner ss`, schematic). Each code was read over a window of exactly two periods (250 ps), and the phase finder needs two rising edges of ck. At code 28 the second edge fell just past the window's end, so the window held one. The phase of a code decides nothing about it, so the sweep failed by chance of where an edge landed, not because the clock was weak: every window held full-swing edges (−5 mV to 0.66 V). The window is now two and a half periods, which always holds at least two rising edges.
