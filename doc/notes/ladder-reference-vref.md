# Reference amplitudes move with vref's supply dependence

The reference string holds its ratios well. Over tt, ss and ff, each at 0.665, 0.70 and 0.735 V, every amplitude lies within 0.22% of its table value scaled by vref over 346 mV (`make ladder-reference`, schematic, recorded in Ladder reference amplitudes). The absolute error against the table alone is −2.30% at tt, +3.35% at ss and −3.68% at ff, against the ±2% that Receiver slice architecture (Blocks, ladder) allows for the reference amplitude with its droop included.

The whole of the difference is vref, which the bias cell lets follow the supply by about 0.2 V/V.

| Corner | vref at 0.665 V | at 0.70 V | at 0.735 V |
|---|---|---|---|
| tt | 0.3387 | 0.3458 | 0.3529 |
| ss | 0.3416 | 0.3496 | 0.3575 |
| ff | 0.3340 | 0.3408 | 0.3475 |

At each corner's own supply vref stays within −1.3% and +0.5% of 346 mV, as the note on vref at the slow corner records, but the specification's supply range applies at every process corner and temperature. The ladder cannot remove this, because its amplitudes are ratios of vref by design. A vref whose current does not follow the supply was tried in the bias cell and did not meet ±2% either, because the supply term is what cancels the diode's process spread (vref cannot be made supply-independent in the bias cell). Until a reference with its own process compensation is placed, the reference amplitude misses its ±2% at the supply's ends. The droop during a reference pulse comes on top and is recorded in Ladder reference amplitudes (Droop during reference pulses).
