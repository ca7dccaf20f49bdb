Distortion under mismatch: degenerated input pairs
==================================================

17 kohm of res_high_po in series with every input source linearised the
pairs, so that a folding-node error current met a flatter 1/gm. In the N/P
transition two degenerated halves gave more gm than one, and the cell's gm
spread rose to 39 % against the 15 % of the no-dead-zone row. Not kept.
Schematic cell, gm_cm bench at tt, before the regulated output stage.
Design notes, Degenerated input pairs lost constant gm.
