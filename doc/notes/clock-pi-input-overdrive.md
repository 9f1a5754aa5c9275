# Interpolator phase bent by hard-switched input pairs

With bench clocks of 0.2 V per side and 48-fin input pairs, the equal-weight code (8) came out 15 degrees away from 45 degrees. The pairs switched fully and pulled their drains into the triode region, so the output was clipped and no longer the weighted sum of I and Q. Lowering the clock to 0.1 V per side removed most of the error, but with 48 fins the pair transconductance grew more slowly than the tail current and the phase bent the other way, and with 96 fins it bent the first way again. Pairs of 64 fins at 0.1 V per side put the interpolator output within 0.3 ps of a straight line over the first quadrant (tt, schematic).
