Offset step: the cell as drawn
==============================

The offset_step bench on the cell with nfets of 50/1 and pfets of 150/0.75
at the input read 6.38 mV three sigma of 30 samples at tt against 0.3 mV
(scratch configuration pointing at a copy of the schematic, signoff sim
with --samples 30). The step is the difference of the N and P pairs'
offsets. Design notes, Offset step across the input transition.
