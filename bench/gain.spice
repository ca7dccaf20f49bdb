channel gain at 1 kHz

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge, differential signal split symmetrically about mid-rail
vsp SP 0 dc {vdd/2} ac 0.5
vsn SN 0 dc {vdd/2} ac 0.5 180
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF SP SN
op
let rest = v(OUT) - v(VREF)
echo "output rest: $&rest V"

* an output resting far from VREF means the operating point is not a working one
if abs(rest) > 0.3
  echo "error: OUT rests away from VREF, gain not measured"
  quit 1
end

ac lin 1 1k 1k
let h = (v(OUT) - v(VREF)) / (v(SP) - v(SN))
let g = mag(h)
if g < 0.01
  echo "error: no gain at 1 kHz"
  quit 1
end

* an inverted channel has the same magnitude, and the filter turns 1 kHz by about a degree only
if real(h) < 0
  echo "error: OUT is inverted at 1 kHz"
  quit 1
end
echo "gain = $&g"
quit 0
.endc

.end
