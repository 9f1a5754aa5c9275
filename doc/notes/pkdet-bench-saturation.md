# Detector hold saturates below the ladder's top

In the first quick run of the pkdet bench on the revised detector (`python -m laokeen.pkbench --quick --corner tt`, schematic, tt), seed 3 read the 125 mV pilots in range 0 with polarity 1 and then calibrated that range. Its reference readings stopped rising well below the reading string's top of 128 mV.

| Reference amplitude (mV) | Reading above baseline (mV of tap) |
|---|---|
| 104.3 | 73.04 |
| 130.4 | 73.04 |
| 163.0 | 76.12 |

The hold saturates near 75 mV in range 0, so no reading reaches the top code and the top-code rule never moves the reading to range 1. The table did not rise, the decode refused it, and the seed failed.

The calibration now ends a range's table before the first point whose reading rises by less than half of its share of the amplitude step (a 1.25 step must add at least 12.5% of the reading below it), just as it ends before the first point at the top code. A pilot that reads above the last point kept is then read again in the next range. The rule is in `usable` of the decode and the bench walks the reference amplitudes by it. It does not make the range's upper part usable, because readings there are compressed, and a hold whose range reaches the top of the reading string would keep every reading of a range on the steep part of its table.
