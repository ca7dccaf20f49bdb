* output that settles within 5 us of a short ramp but rings until 80 us after a slow one
.param g = 10
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vfast fast 0 pwl(0 300m {ramp} 300m {ramp + 5u} 0 {ramp + 290u} 0)
vslow slow 0 pwl(0 300m {ramp} 300m {ramp + 70u} 40m {ramp + 90u} 0 {ramp + 290u} 0)
bout OUT VREF v = {g} * v(INP, INN) + (ramp > 100u ? v(slow) : v(fast))
ri IBIAS VSS 100k
.ends channel
