channel input noise at 10 kHz

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

* KLU gives wrong .noise results, so the sparse solver is forced
.option sparse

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
if abs(rest) > 0.3
  echo "error: OUT rests away from VREF, noise not measured"
  quit 1
end

* output noise, every device and both bridge legs
save onoise_spectrum onoise_r.xdut.xinst.xrx.rbody
noise v(OUT, VREF) vsp lin 1 10k 10k 1
setplot noise1

* a missing vector leaves these at 0, so a renamed or silent R_X fails below
let output_density = 0
let rx_density = 0
let output_density = onoise_spectrum
let rx_density = onoise_r.xdut.xinst.xrx.rbody
set output_density = "$&output_density"
set rx_density = "$&rx_density"

* .noise refers to vsp alone, so the differential gain comes from its own run
ac lin 1 10k 10k
let g = mag((v(OUT) - v(VREF)) / (v(SP) - v(SN)))
if g < 0.01 or $output_density <= 0
  echo "error: no gain or no output noise at 10 kHz"
  quit 1
end
let input_density = $output_density / g * 1e9

* a silent poly resistor would hide R_X, the largest resistor term
let rx_input = $rx_density / g * 1e9
echo "R_X body at the input: $&rx_input nV/rtHz"
if rx_input < 1
  echo "error: the poly resistor R_X makes no noise"
  quit 1
end
echo "noise_nv = $&input_density"
quit 0
.endc

.end
