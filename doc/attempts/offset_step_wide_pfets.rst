Offset step: input pfets of 450/1.5
===================================

Input pfets of 450/1.5 with the cell's nfets read 4.68 mV three sigma of
30 samples at tt. The same pfets cost the bp and buffer loops their margin
at ss_cold (design notes, Cell offset from the input pfets). The
specification rules out a trim, and chopping needs a clock, which the
channel does not use. Scratch copy of the schematic, offset_step bench.
Design notes, Offset step across the input transition.
