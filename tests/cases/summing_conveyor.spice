one conveyor as the summing conveyor of the reviewed plan, 1.2 Vpp at 50 kHz

.include bench/fixture.spice

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source
xbias IBIAS ib_sum ib2 ib3 ib4 ib5 VDD 0 bias

* vf at 1.2 Vpp and LP as a 100 kHz, Q = 0.707 low-pass passes it at 50 kHz
vvf VF VREF sin(0 0.6 50k)
vlp LP VREF sin(0 0.582 50k 0 0 -43.3)

xsum VF LP VREF X X Z ib_sum VDD 0 ddcc
rload X VREF 18.76k
vz Z VREF 0

.control
set num_threads=1
save X VREF VF LP
tran 10n 100u 0 10n
let ideal = v(VF) - v(LP)
let error = v(X) - v(VREF) - ideal
meas tran ideal_pp pp ideal from=60u to=100u
meas tran error_pp pp error from=60u to=100u
let error_pct = 100 * error_pp / ideal_pp
echo "input_pp_v = $&ideal_pp"
echo "error_pct = $&error_pct"
.endc

.end
