* output that settles, then drifts by 10 mV in the last 50 us
.param g = 10
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vshape shape 0 pwl(0 300m {ramp} 300m {ramp + 40u} 0 {ramp + 240u} 0 {ramp + 290u} 10m)
bout OUT VREF v = {g} * v(INP, INN) + v(shape)
ri IBIAS VSS 100k
.ends channel
