follower offset change across the input transition
.include bench/fixture.spice

vdd VDD 0 {vdd}
xvref VREF 0 vref_source
xibias IBIAS VDD ibias_source
xbias IBIAS ib_cell VDD VDD VDD VDD VDD 0 bias

* unity follower as in the filter, R2 on x and z returned to VREF
vin IN 0 {vdd/2}
xcell IN X VREF X VREF VREF ib_cell VDD 0 ddcc
xr2a X r2 0 sky130_fd_pr__res_high_po w=1.41 l=80.26
xr2b r2 VREF 0 sky130_fd_pr__res_high_po w=1.41 l=80.26

.csparam supply = {vdd}

.control
set num_threads=1
save IN X VREF

* y common mode from 0.2 V to VDD - 0.2 V in 20 mV steps
let low = 0.2
let high = supply - 0.2
let steps = floor((high - low) / 0.02 + 0.5)
let stepsize = (high - low) / steps
set before = $curplot
dc vin $&low $&high $&stepsize
strcmp same $before $curplot
if $same = 0
  echo "error: the dc sweep did not run"
  quit 1
end
let error = v(X) - v(IN)
let count = length(error)
if count ne steps + 1
  echo "error: the dc sweep stopped early"
  quit 1
end
if vecmax(abs(error)) gt 20m
  echo "error: x does not follow the input, offset step not taken"
  quit 1
end

* the transition lies where the offset changes fastest
let slope = abs(error[1, count - 1] - error[0, count - 2])
let steepest = 0
let i = 1
while i lt count - 1
  if slope[i] gt slope[steepest]
    let steepest = i
  end
  let i = i + 1
end
let input = v(IN)
let transition_v = (input[steepest] + input[steepest + 1]) / 2
let offset_low_mv = 1000 * error[0]
let offset_high_mv = 1000 * error[count - 1]
let step_mv = offset_high_mv - offset_low_mv
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "step_mv = $&step_mv"
echo "transition_v = $&transition_v"
quit 0
.endc

.end
