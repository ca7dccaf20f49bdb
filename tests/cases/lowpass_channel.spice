* channel whose filter is an ideal second-order low-pass from vf to LP
.param lp_f0 = 100k
.param lp_q = 0.707
.param lp_gain = 1
.param lp_zero = 1e15

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
evf vf VREF INP INN 10

* series rlc, with C = 1 nF, whose capacitor current adds a zero at lp_zero
ein a VREF vf VREF {lp_gain}
rq a b {1 / (6.283185307179586 * lp_f0 * 1n * lp_q)}
lq b c {1 / ((6.283185307179586 * lp_f0)^2 * 1n)}
vsense c d 0
cq d VREF 1n
blp LP VREF v = v(c, VREF) + i(vsense) / (1n * 6.283185307179586 * {lp_zero})
eout OUT VREF LP VREF 1
ri IBIAS VSS 100k
.ends channel
