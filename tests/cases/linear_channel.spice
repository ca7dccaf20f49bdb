* linear channel with a 100 kHz pole from vf to LP
.param g = 10
.param acm = 0
.param slope = 0
.param curve = 0
.param vos = 0
.param drift = 0

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
bx x_inst VREF v = v(INP, INN)
bcm cm VREF v = (v(INP) + v(INN)) / 2 - v(VREF)
bamp vf VREF v = {g} * (1 + {slope} * v(cm, VREF) + {curve} * v(cm, VREF)^2) * v(INP, INN) + {acm} * v(cm, VREF)
rpole vf LP 1.59155k
cpole LP VREF 1n

* output offset, then a slow exponential drift for the settling checks
vos c LP {vos}
vdrift d c exp(0 {drift} 0 150u)
eout OUT VREF d VREF 1
ri IBIAS VSS 100k
.ends channel
