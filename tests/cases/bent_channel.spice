* channel with a known polynomial bend after a 100 kHz pole from vf to LP
.param b2 = 0
.param b3 = 0

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
ex x_inst VREF INP INN 1
eamp vf VREF x_inst VREF 10
rpole vf LP 1.59155k
cpole LP VREF 1n
bout OUT VREF v = v(LP, VREF) + {b2} * v(LP, VREF)^2 + {b3} * v(LP, VREF)^3
ri IBIAS VSS 100k
.ends channel
