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

* Q is |H| where the phase crosses -90 deg over |H| at 100 Hz, exact for a second-order low-pass
let f90 = -1
let m90 = -1
meas ac f90 when hphase = -90 cross=1
meas ac m90 find hmag when hphase = -90 cross=1
let m0 = hmag[0]
let q = m90 / m0
let f0 = f90 / 1e3

if f90 < 0 or m90 < 0
  echo "error: the phase of LP/vf never reaches -90 deg"
  quit 1
end
if m0 < 0.5 or m0 > 2
  echo "error: LP/vf is $&m0 at 100 Hz, not near unity"
  quit 1
end

echo "q = $&q"
echo "f0_khz = $&f0"
quit 0
.endc

.end
