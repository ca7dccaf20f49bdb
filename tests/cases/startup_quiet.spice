* output already inside the settling band at the end of the ramp
.param g = 10
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vshape shape 0 pwl(0 300m {ramp - 1u} 300m {ramp} 5m {ramp + 290u} 0)
bout OUT VREF v = {g} * v(INP, INN) + v(shape)
ri IBIAS VSS 100k
.ends channel
