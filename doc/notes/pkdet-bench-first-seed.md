# First seed of the quick bench on the revised detector

No quick run of the pkdet bench finished its five seeds on the revised detector (see the note on the bench's CPU time). Seed 1 (pilot P of 20 mV, polarity 0, range 0) finished in each run, and its figures were read again from the runs' own files by the bench's decode, with ngspice replaced by a step that returns each stored run and simulates nothing. All figures are from the schematic.

| Run | Long pilot, reading (mV of tap) and error | Short pilot, reading and error | References at 17.5 and 21.9 mV (mV of tap) | Spread of the shapes |
|---|---|---|---|---|
| tt, `signoff sim signoff/rx.toml pkdet --corner tt` | 30.95, +9.4% | 24.95, −4.3% | 21.32, 30.95 | 13.6% |
| tt with doubled wire load, same command | 21.32, +9.4% | 16.39, −7.3% | 14.86, 21.32 | 16.7% |
| ss, `python -m laokeen.pkbench --quick --corner ss` | 3.49, +9.4% | 2.47, −1.8% | 1.49, 3.49 | 11.2% |
| ff, `python -m laokeen.pkbench --quick --corner ff` | 35.54, +3.6% | 31.11, −7.3% | 29.02, 37.89 | 10.9% |

In every run the long channel's pilot read 14 to 41% more above its baseline than the short trace's at the same peak, which is far outside the ±2% that the detector must hold between shapes. At tt and ss the long pilot's four conversions gave exactly the codes of the 21.9 mV reference, so it decoded to 21.9 mV and its error of +9.4% is a whole table step. At ss the hold rose 3.5 mV for the 20 mV pilot, under two fine steps of the reading string, so a 20 mV pilot at ss is read from one or two codes above its baseline of 17.8 mV. The comparator's offset was −4.7 mV and the reference amplitudes lay within 1.8% of their table in these runs.
