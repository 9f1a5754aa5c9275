# Error slicer offset doubled by a shared preamplifier tail

With the input pair and the threshold pair on one shared tail (current-mirror tail, 160-fin devices, 1.1 kΩ loads), the error slicer read 16.3 mV at 3 sigma about the ladder's top code at ss and 15.9 mV about the mid code (offset bench, 20 seeds, schematic, ss).

A large threshold steers both pairs fully. Only the inp device and the thp device then conduct, and a differential input moves inp by half its value, so the mismatch of each conducting device is referred to the input twice over. A per-device run at the top code at ss (10 mV of delvtrand on one device at a time) confirmed a weight of 2.1 on the thp device and a preamplifier gain of about 1.1.

The pairs were regrouped onto two tails: pair A compares inp with thp and pair B compares thn with inn, both feeding the same loads. Each pair is balanced at the trip point whatever the threshold, so every preamplifier device keeps a weight near 1 (1.1, 1.1, 0.9 and 1.1 in the same per-device run). The threshold keeps unit weight, because each pair compares two equal devices. With the regrouped pairs the error slicer reads 12.83 mV at the top code and 12.37 mV at the mid code at ss, which still misses the row (see the note on the error slicer's offset).
