# Slicer offset dominated by the latch NMOS pair

The first sizing (24-fin tail, 16-fin latch NMOS) gave an offset sigma of 4.3 mV at tt, estimated from the sensitivity of the input-referred offset to a 4 mV threshold shift on each device. The four 100-fin input devices give 3.05 mV of that, as expected, but each latch NMOS is referred to the input with a sensitivity of about 0.56, so the pair adds 3.0 mV. Widening the latch NMOS did not help, because the sensitivity rose with the width (0.82 at 64 fins), and 3 fF of extra capacitance on x and y lowered it only to 0.38.

The tail was reduced to 12 fins, which keeps the input pair closer to weak inversion and lowers the latch NMOS sensitivity to 0.47, with clock-to-q at ±5 mV still under 60 ps at ss. A 20-seed mismatch run at tt (numpy seed 7) then gave a sigma of 4.2 mV, or 12.6 mV at 3 sigma, which is over the specification's 12 mV. A smaller tail lowers the offset further but breaks the 60 ps clock-to-q at ss (6 fins gave 68 ps), so this is not fixed yet.
