channel idle power, and power with a full-scale tone

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

.param tone = 0

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge at rest, or carrying 120 mVpp at 10 kHz for a 1.2 Vpp output
vsp SP 0 dc {vdd/2} sin({vdd/2} {tone} 10k 0 0 0)
vsn SN 0 dc {vdd/2} sin({vdd/2} {tone} 10k 0 0 180)
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save VDD OUT VREF i(vdd)

* vdd also feeds the bench bias source, so its current counts too
tran 0.5u 200u 0 1u
let supply_current = 1
let supply = 0
meas tran supply_current avg i(vdd) from=150u to=200u
meas tran supply avg v(VDD) from=150u to=200u
if supply_current >= 0 or supply <= 0
  echo "error: no supply current measured"
  quit 1
end
let power = -supply_current * supply * 1e3
set power = "$&power"

* the tone, averaged over its period after 200 us of settling
alterparam tone = 30m
reset
set idleplot = $curplot
tran 0.5u 300u 0 1u
set toneplot = $curplot
strcmp same $idleplot $toneplot
if $same = 0
  echo "error: the run with the tone is missing"
  quit 1
end
let output = v(OUT) - v(VREF)
let swing = 0
let tone_current = 1
let tone_supply = 0
meas tran swing pp output from=200u to=300u
meas tran tone_current avg i(vdd) from=200u to=300u
meas tran tone_supply avg v(VDD) from=200u to=300u
if swing lt 1.0 or swing gt 1.4
  echo "error: OUT swings $&swing Vpp with the tone, not near 1.2 Vpp"
  quit 1
end
if tone_current >= 0 or tone_supply <= 0
  echo "error: no supply current measured with the tone"
  quit 1
end
let tone_power = -tone_current * tone_supply * 1e3
echo "power with the tone: $&tone_power mW at $&swing Vpp"

echo "power_mw = $power"
echo "power_tone_mw = $&tone_power"
quit 0
.endc

.end
