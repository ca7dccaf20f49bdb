channel low-pass response from the instrumentation output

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
save LP VREF xdut.vf OUT
op
let rest = v(OUT) - v(VREF)
echo "output rest: $&rest V"
if abs(rest) > 0.3
  echo "error: OUT rests away from VREF, filter not measured"
  quit 1
end

ac dec 200 100 10meg
let h = (v(LP) - v(VREF)) / (v(xdut.vf) - v(VREF))
let hmag = mag(h)
let hphase = cph(h) * 180 / pi

* the phase must pass -90 deg, and the passband must be near unity
let f90 = -1
meas ac f90 when hphase = -90 cross=1
let m0 = hmag[0]
if f90 lt 0
  echo "error: the phase of LP/vf never reaches -90 deg"
  quit 1
end
if m0 lt 0.5 or m0 gt 2
  echo "error: LP/vf is $&m0 at 100 Hz, not near unity"
  quit 1
end

* the response goes to the fit, which takes Q and f0 from its poles
let real_part = real(h)
let imag_part = imag(h)
set wr_singlescale
set wr_vecnames
wrdata response.txt real_part imag_part
quit 0
.endc

.end
