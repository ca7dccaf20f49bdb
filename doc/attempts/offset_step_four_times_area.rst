Offset step: every input device at four times the area
======================================================

Input nfets of 100/2 and pfets of 300/1.5, the same W/L at four times the
area, read 3.56 mV three sigma of 30 samples at tt against 6.38 mV, the
root of the area as expected. 0.3 mV would need about 450 times the input
gate area, near 0.3 mm2 in each conveyor. Scratch copy of the schematic,
offset_step bench. Design notes, Offset step across the input transition.
