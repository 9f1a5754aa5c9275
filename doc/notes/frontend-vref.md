# vref low at the slow corner

A vref diode at 1.25 uA per fin gave 0.268 V at tt and 5.7% less at ss, where the mirrored current is 25% lower and the threshold falls at 100 C. At 5 uA per fin the rise of the gate voltage with temperature cancels the lower current, and vref moves by -1.2% and +0.5% over the ss and ff corners at 0.346 V.
