* channel drawing a known supply current, twice as much during the first 100 us, and more with a signal
.param load = 500u
.param g = 10
.param signal_load = 0

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
iload VDD VSS pwl(0 {2 * load} 100u {2 * load} 110u {load})
bsignal VDD VSS i = {signal_load} * abs(v(INP, INN)) / 60m
eout OUT VREF INP INN {g}
ri IBIAS VSS 10k
.ends channel
