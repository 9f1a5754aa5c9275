# Channel ladder return loss

The first ladder fit matched S21 alone, with L sections and the T line on the receive side. Its S21 was within 0.02 dB of the target, but its own return loss was only 12 to 17 dB, against about 28 dB for the physical line. The T line then carried that reflection back to the receiver pad one round trip later with no loss, which the real line would have attenuated. The sections were made symmetric (half shunt at both ends), S11 and S22 were added to the fit, and the T line was moved to the transmit side, so the receiver sees the ladder's own match directly.

With three skin and three dielectric branches the matched fit lost accuracy (0.46 dB S21 error on the 24 dB channel). Four branches of each bring every channel under 0.15 dB with at least 29 dB of return loss, at 8 sections per leg.

ngspice reads a value such as `4.2e-1x9` as 0.42 and ignores the rest without a message, so a garbled value is only caught by the S21 and pulse comparison, not by the parser.
