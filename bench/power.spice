channel idle power

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge at rest
vsp SP 0 {vdd/2}
vsn SN 0 {vdd/2}
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save VDD i(vdd)
tran 0.5u 200u 0 1u

* vdd also feeds the bench bias source, so its current counts too
let supply_current = 1
let supply = 0
meas tran supply_current avg i(vdd) from=150u to=200u
meas tran supply avg v(VDD) from=150u to=200u
if supply_current >= 0 or supply <= 0
  echo "error: no supply current measured"
  quit 1
end
let power = -supply_current * supply * 1e3
echo "power_mw = $&power"
quit 0
.endc

.end
