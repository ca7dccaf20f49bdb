* output that rises to its final value and enters the settling band 57.6 us after the ramp
.param g = 10
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vshape shape 0 pwl(0 -300m {ramp} -300m {ramp + 50u} -50m {ramp + 60u} 0 {ramp + 290u} 0)
bout OUT VREF v = {g} * v(INP, INN) + v(shape)
ri IBIAS VSS 100k
.ends channel
