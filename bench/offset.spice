channel input offset

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

.param vicm = 0.9
.param vid = 0

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge at the row's common mode, differential split symmetrically
vsp SP 0 {vicm + vid/2}
vsn SN 0 {vicm - vid/2}
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF

* zero input
op
set zeroplot = $curplot
let rest = v(OUT) - v(VREF)
set rest = "$&rest"
echo "output rest = $rest V"

* gain from +10 mV and -10 mV, since it moves with corner and sample
alterparam vid = 10m
reset
op
set plusplot = $curplot
let up = v(OUT) - v(VREF)
set up = "$&up"

alterparam vid = -10m
reset
op
set minusplot = $curplot
let down = v(OUT) - v(VREF)
set down = "$&down"

* a missing operating point leaves the previous plot current
strcmp same1 $zeroplot $plusplot
strcmp same2 $plusplot $minusplot
if $same1 = 0 or $same2 = 0
  echo "error: an operating point is missing"
  quit 1
end

let gain = ($up - $down) / 20m
echo "dc gain = $&gain V/V"
if gain lt 5 or gain gt 20
  echo "error: dc gain out of range, offset not taken"
  quit 1
end
if abs($rest) gt 0.3
  echo "error: OUT rests away from VREF, offset not taken"
  quit 1
end

let offset_mv = 1000 * $rest / gain
echo "offset_mv = $&offset_mv"
quit 0
.endc

.end
