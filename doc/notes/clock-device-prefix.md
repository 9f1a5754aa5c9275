# PMOS devices named P in the netlist

The first interpolator netlist named its PMOS devices P1, P2 and so on, and ngspice read them as coupled transmission lines with a model type mismatch. Every device in the clock cells is now named with an N prefix, whatever its polarity, because ngspice takes the element type from the first letter.
