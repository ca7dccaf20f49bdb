channel common-mode rejection at 1 kHz

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge at mid-rail, driven differentially first
vsp SP 0 dc {vdd/2} ac 0.5
vsn SN 0 dc {vdd/2} ac 0.5 180
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF

op
let rest = v(OUT) - v(VREF)
if abs(rest) gt 0.3
  echo "error: OUT rests away from VREF, cmrr not measured"
  quit 1
end

ac lin 1 1k 1k
set dmplot = $curplot
let adm = mag(v(OUT) - v(VREF))
set adm = "$&adm"

alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
alter @vsn[acphase] = 0
ac lin 1 1k 1k
set cmplot = $curplot
let acm = mag(v(OUT) - v(VREF))
set acm = "$&acm"

strcmp same $dmplot $cmplot
if $same = 0
  echo "error: the common-mode run is missing"
  quit 1
end
echo "differential gain = $adm, common-mode gain = $acm"
if $adm lt 5 or $adm gt 20
  echo "error: differential gain out of range, cmrr not taken"
  quit 1
end

* a perfectly matched channel can give no common-mode gain at all, so the ratio stops at 200 dB
let cmrr_db = 20 * log10($adm / max($acm, 1e-10 * $adm))
echo "cmrr_db = $&cmrr_db"
quit 0
.endc

.end
