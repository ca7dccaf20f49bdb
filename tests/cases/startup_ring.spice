* output that rings through the settling band about its final value and last leaves it 62 us after the ramp
.param g = 10
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vshape shape 0 pwl(0 300m {ramp} 300m {ramp + 20u} -50m {ramp + 40u} 30m {ramp + 60u} -15m {ramp + 70u} 0
+ {ramp + 290u} 0)
bout OUT VREF v = {g} * v(INP, INN) + v(shape)
ri IBIAS VSS 100k
.ends channel
