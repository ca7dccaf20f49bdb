channel response from the bridge to OUT, written out for the datasheet's curves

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

.csparam supply = {vdd}

.control
set num_threads=1
save OUT VREF SP SN IBIAS
op
let ibias_pin = v(IBIAS)
let ibias_headroom = supply - v(IBIAS)
echo "ibias_pin_v = $&ibias_pin"
echo "ibias_headroom_v = $&ibias_headroom"
let rest = v(OUT) - v(VREF)
if abs(rest) > 0.3
  echo "error: OUT rests $&rest V from VREF, response not measured"
  quit 1
end

ac dec 40 10 10meg
let h = (v(OUT) - v(VREF)) / (v(SP) - v(SN))
let gain_db = db(h)
let phase_deg = cph(h) * 180 / pi
let passband = mag(h[0])
if passband < 5
  echo "error: the passband gain is $&passband"
  quit 1
end

* -3 dB point against the gain at 10 Hz
let target = db(passband) - 3.0103
let f3db = -1
meas ac f3db when gain_db = $&target fall=1
if f3db lt 0
  echo "error: OUT never falls 3 dB below its passband"
  quit 1
end
let f3db_khz = f3db / 1e3
echo "passband_gain = $&passband"
echo "f3db_khz = $&f3db_khz"

set wr_singlescale
set wr_vecnames
wrdata response.txt gain_db phase_deg
quit 0
.endc

.end
