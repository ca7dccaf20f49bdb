channel gain against input common mode

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

.param vcm={vdd/2}

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge at common mode vcm, differential signal split symmetrically
vsp SP 0 dc {vcm} ac 0.5
vsn SN 0 dc {vcm} ac 0.5 180
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
save OUT VREF SP SN VDD
op
let supply = v(VDD)
set supply = "$&supply"

* results live in the const plot, because every analysis opens a plot of its own
setplot const
let points = 17
let vcms = vector(points)
let gains = vector(points)
let step = ($supply - 0.2) / (points - 1)

let k = 0
while k < points
  let vcms[k] = 0.1 + k * step
  let point = vcms[k]
  set point = "$&point"
  alterparam vcm = $point
  reset
  op
  let rest = v(OUT) - v(VREF)
  let applied = v(SP) - $point
  if abs(applied) > 1e-3
    echo "error: the bridge sits at $&v(SP) V, not at $point V"
    quit 1
  end
  if abs(rest) > 0.3
    echo "error: OUT rests $&rest V from VREF at common mode $point V"
    quit 1
  end
  ac lin 1 1k 1k
  let g = mag((v(OUT) - v(VREF)) / (v(SP) - v(SN)))
  if g > 0.01
    set gain = "$&g"
  else
    echo "error: no gain at common mode $point V"
    quit 1
  end
  setplot const
  let gains[k] = $gain
  let k = k + 1
end

* point 8 sits at VDD/2
let ratio = gains / gains[8] - 1
let deviation = 100 * vecmax(abs(ratio))

echo "common mode (V), gain, change from mid-rail (%)"
let k = 0
while k < points
  let row_vcm = vcms[k]
  let row_gain = gains[k]
  let row_change = 100 * ratio[k]
  echo "  $&row_vcm  $&row_gain  $&row_change"
  let k = k + 1
end

echo "deviation_pct = $&deviation"
quit 0
.endc

.end
