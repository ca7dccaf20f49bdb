* channel of four stages, each with its own known bend: the instrumentation X, its Z copy at vf behind an
* optional pole, a 100 kHz pole from vf to LP and the buffer from LP to OUT
.param x_gain = 1
.param x2 = 0
.param x3 = 0
.param z_gain = 10
.param z_pole = 1e12
.param z2 = 0
.param z3 = 0
.param lp2 = 0
.param lp3 = 0
.param out2 = 0
.param out3 = 0

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
bx x_inst VREF v = {x_gain} * v(INP, INN) + {x2} * v(INP, INN)^2 + {x3} * v(INP, INN)^3

rz x_inst xz {1 / (6.283185307179586 * z_pole * 1n)}
cz xz VREF 1n
bz vf VREF v = {z_gain} * (v(xz, VREF) + {z2} * v(xz, VREF)^2 + {z3} * v(xz, VREF)^3)

rpole vf a 1.59155k
cpole a VREF 1n
blp LP VREF v = v(a, VREF) + {lp2} * v(a, VREF)^2 + {lp3} * v(a, VREF)^3

bout OUT VREF v = v(LP, VREF) + {out2} * v(LP, VREF)^2 + {out3} * v(LP, VREF)^3
ri IBIAS VSS 100k
.ends channel
