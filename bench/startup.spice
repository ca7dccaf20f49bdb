channel start-up from a supply ramp, with a bridge unbalance

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

* the bridge carries a dc unbalance, so that OUT must settle at the gain times vid and not at VREF
.param ramp = 10u
.param vid = 40m

* supply, reference, bias and bridge all ramp from 0 over the ramp time
vdd VDD 0 pwl(0 0 {ramp} {vdd})
xref VREF 0 vref_source
xib IBIAS VDD ibias_source
vsp SP 0 pwl(0 0 {ramp} {vdd/2 + vid/2})
vsn SN 0 pwl(0 0 {ramp} {vdd/2 - vid/2})
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.csparam unbalance = {vid}

.control
set num_threads=1
save OUT VREF
let target = 10 * unbalance
set target = "$&target"
set worst = -1

* a 10 us ramp, then a 1 ms ramp
foreach length 10u 1m
  alterparam ramp = $length
  reset

  * the shared reference and bias sources are DC, so they get the ramp here
  let supply = @vdd[pwl]
  let half = supply[3] / 2
  alter @v.xref.vref[pwl] = [ 0 0 $length $&half ]
  alter @i.xib.ibias[pwl] = [ 0 0 $length 10u ]

  let start = $length
  let stop = start + 290u
  let final_from = stop - 20u
  let flat_from = stop - 50u
  set start = "$&start"
  set stop = "$&stop"
  set final_from = "$&final_from"
  set flat_from = "$&flat_from"
  set run = $curplot
  tran 0.2u $stop 0 1u
  set now = $curplot
  strcmp fresh $run $now
  if $fresh = 0
    echo "error: the $length ramp did not run"
    quit 1
  end
  let output = v(OUT) - v(VREF)

  * final value from the last 20 us, which must itself be flat and be the gain times the unbalance
  let final = 1e3
  let low = 1e3
  let high = -1e3
  meas tran final avg output from=$final_from to=$stop
  meas tran low min output from=$flat_from to=$stop
  meas tran high max output from=$flat_from to=$stop
  let wander = high - low
  let ratio = final / $target
  if wander lt 0 or wander gt 2e-3 or high gt 1e2
    echo "error: OUT has not settled after the $length ramp (final $&final V, wander $&wander V)"
    quit 1
  end
  if abs(ratio - 1) gt 0.05
    echo "error: OUT settles at $&final V after the $length ramp, not at the gain times the input, $target V"
    quit 1
  end

  * the last crossing of the 12 mV band edge closes the settling time
  let distance = abs(output - final)
  let far = -1
  meas tran far max distance from=$start to=$stop
  if far lt 0
    echo "error: no settling distance after the $length ramp"
    quit 1
  end
  if far lt 12m
    let settle = 0
  else
    let leave = -1
    meas tran leave when distance = 12m cross=last
    if leave lt $start
      echo "error: no crossing of the settling band after the $length ramp"
      quit 1
    end
    let settle = (leave - $start) * 1e6
  end
  echo "settling after the $length ramp: $&settle us, final $&final V against $target V"
  if settle gt $worst
    set worst = "$&settle"
  end
  set settle_$length = "$&settle"
end

* the row judges the worse of the two ramps
echo "settle_fast_us = $settle_10u"
echo "settle_slow_us = $settle_1m"
echo "settle_us = $worst"
quit 0
.endc

.end
