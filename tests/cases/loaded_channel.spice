* channel drawing a known supply current, twice as much during the first 100 us
.param load = 500u

.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
iload VDD VSS pwl(0 {2 * load} 100u {2 * load} 110u {load})
eout OUT VREF INP INN 10
ri IBIAS VSS 10k
.ends channel
