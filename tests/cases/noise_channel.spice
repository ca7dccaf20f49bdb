* noiseless channel with R_X in series with its positive input
.param g = 10
.param rx = 2k
.param rx_noisy = 1

.subckt body A B
rbody A B {rx} noisy={rx_noisy}
.ends body

.subckt front IN OUT
xrx IN OUT body
.ends front

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
xinst INP a front
eout OUT VREF a INN {g}
ri IBIAS VSS 100k
.ends channel
