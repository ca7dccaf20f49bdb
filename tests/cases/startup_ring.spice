* output that rings through the settling band and last leaves it at 72 us
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vout OUT VREF pwl(0 300m 10u 300m 30u -50m 50u 30m 70u -15m 80u 0 300u 0)
ri IBIAS VSS 100k
.ends channel
