* channel with a known polynomial bend after a 100 kHz pole
.param b2 = 0
.param b3 = 0

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
eamp a VREF INP INN 10
rpole a b 1.59155k
cpole b VREF 1n
bout OUT VREF v = v(b, VREF) + {b2} * v(b, VREF)^2 + {b3} * v(b, VREF)^3
ri IBIAS VSS 100k
.ends channel
