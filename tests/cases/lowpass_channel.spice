* channel whose filter is an ideal second-order low-pass from vf to LP
.param lp_f0 = 100k
.param lp_q = 0.707
.param lp_gain = 1

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
evf vf VREF INP INN 10

* series rlc, with C = 1 nF
ein a VREF vf VREF {lp_gain}
rq a b {1 / (6.283185307179586 * lp_f0 * 1n * lp_q)}
lq b c {1 / ((6.283185307179586 * lp_f0)^2 * 1n)}
cq c VREF 1n
elp LP VREF c VREF 1
eout OUT VREF LP VREF 1
ri IBIAS VSS 100k
.ends channel
