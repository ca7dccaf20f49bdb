* output that rises to 100 mV and enters the settling band at 67.6 us
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vout OUT VREF pwl(0 -200m 10u -200m 60u 50m 70u 100m 300u 100m)
ri IBIAS VSS 100k
.ends channel
