channel start-up from a supply ramp

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

* supply, reference, bias and bridge all ramp from 0 in 10 us
vdd VDD 0 pwl(0 0 10u {vdd})
xref VREF 0 vref_source
xib IBIAS VDD ibias_source
vsp SP 0 pwl(0 0 10u {vdd/2})
vsn SN 0 pwl(0 0 10u {vdd/2})
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF

* the shared reference and bias sources are DC, so they get the ramp here
let ramp = @vdd[pwl]
let half = ramp[3] / 2
alter @v.xref.vref[pwl] = [ 0 0 10u $&half ]
alter @i.xib.ibias[pwl] = [ 0 0 10u 10u ]

tran 0.2u 300u 0 1u
let output = v(OUT) - v(VREF)

* final value from the last 20 us, which must itself be flat
let final = 1
let low = 1
let high = -1
meas tran final avg output from=280u to=300u
meas tran low min output from=250u to=300u
meas tran high max output from=250u to=300u
let wander = high - low
if wander < 0 or wander > 2e-3 or abs(final) > 0.3
  echo "error: OUT has not settled by 300 us (final $&final V, wander $&wander V)"
  quit 1
end

* the last crossing of the 12 mV band edge closes the settling time
let distance = abs(output - final)
let worst = 1
meas tran worst max distance from=10u to=300u
if worst < 12m
  let settle = 0
else
  let leave = -1
  meas tran leave when distance = 12m cross=last
  if leave < 10u
    echo "error: no crossing of the settling band after the ramp"
    quit 1
  end
  let settle = (leave - 10u) * 1e6
end
echo "settle_us = $&settle"
quit 0
.endc

.end
