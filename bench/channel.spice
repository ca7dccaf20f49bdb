channel transient from power-up with a 1 kHz bridge signal

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

* supply, reference, bias and bridge common mode all ramp from 0 in 10 us
vdd VDD 0 pwl(0 0 10u {vdd})
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* 100 mVpp differential from 10 us, split symmetrically
vcm CM 0 pwl(0 0 10u {vdd/2})
vsp SP CM sin(0 25m 1k 10u)
vsn SN CM sin(0 -25m 1k 10u)
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF SP SN

* the shared reference and bias sources are DC, so they get the ramp here
let ramp = @vdd[pwl]
let half = ramp[3] / 2
alter @v.xref.vref[pwl] = [ 0 0 10u $&half ]
alter @i.xib.ibias[pwl] = [ 0 0 10u 10u ]

tran 1u 2.51m 0 1u
let last = time[length(time) - 1]
if last < 2.51m - 1n
  echo "error: the transient stopped at $&last s"
  quit 1
end

* 1 kHz components by correlation over two whole periods from 0.51 ms
let output = v(OUT) - v(VREF)
let source = v(SP) - v(SN)
let phase = 2 * pi * 1e3 * (time - 10u)
let out_sin = output * sin(phase)
let out_cos = output * cos(phase)
let source_sin = source * sin(phase)
let source_cos = source * cos(phase)
let out_s = 1e9
let out_c = 1e9
let source_s = 1e9
let source_c = 1e9
meas tran out_s integ out_sin from=0.51m to=2.51m
meas tran out_c integ out_cos from=0.51m to=2.51m
meas tran source_s integ source_sin from=0.51m to=2.51m
meas tran source_c integ source_cos from=0.51m to=2.51m
if out_s > 1e8 or out_c > 1e8 or source_s > 1e8 or source_c > 1e8
  echo "error: a correlation found no samples"
  quit 1
end
let out_amplitude = sqrt(out_s^2 + out_c^2) / 1m
let source_amplitude = sqrt(source_s^2 + source_c^2) / 1m

if source_amplitude < 0.049 or source_amplitude > 0.051
  echo "error: the bridge source shows $&source_amplitude V at 1 kHz, not 50 mV"
  quit 1
end

* an inverted channel has the same amplitude
if out_s * source_s + out_c * source_c < 0
  echo "error: OUT is inverted against the bridge signal"
  quit 1
end
let gain = out_amplitude / source_amplitude
echo "gain = $&gain"
quit 0
.endc

.end
