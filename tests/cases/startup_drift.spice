* output that settles, then drifts by 10 mV in the last 50 us
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vout OUT VREF pwl(0 300m 10u 300m 50u 0 250u 0 300u 10m)
ri IBIAS VSS 100k
.ends channel
