* output already inside the settling band at the end of the ramp
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vout OUT VREF pwl(0 300m 9u 300m 10u 5m 300u 0)
ri IBIAS VSS 100k
.ends channel
