conveyor cell X output resistance and drive, supply current and offset

.include bench/fixture.spice

* the cell alone on a supply of its own, its IB from the bias block, inputs at a stiff mid-rail
vdd VDD 0 {vdd}
vcell VDD_CELL 0 {vdd}
vref VREF 0 {vdd/2}
xibias IBIAS VDD ibias_source
xbias IBIAS ib_cell VDD VDD VDD VDD VDD 0 bias

* differential input split about mid-rail, set from the control block
vy1 Y1 VREF 0
vy2 Y2 VREF 0

* X loop closed at the pin, loaded by 2 kohm to a pull source and probed by an ac current
xcell Y1 Y2 VREF X X Z ib_cell VDD_CELL 0 ddcc
vz Z VREF 0
rpull X pull 2k
vpull pull 0 dc {vdd/2} pwl(0 {vdd/2} 1m {vdd/2})
iprobe 0 X dc 0 ac 1

.csparam supply = {vdd}

.control
set num_threads=1
save X VREF pull vcell#branch

* offset at zero input, and k from +10 mV and -10 mV, all without load current
op
set restplot = $curplot
let rest = v(X) - v(VREF)
set rest = "$&rest"
set xrest = "$&v(X)"
alter vpull dc = $xrest
alter vy1 dc = 5m
alter vy2 dc = -5m
op
set plusplot = $curplot
let up = v(X) - v(VREF)
set up = "$&up"
alter vy1 dc = -5m
alter vy2 dc = 5m
op
set minusplot = $curplot
let down = v(X) - v(VREF)
set down = "$&down"
alter vy1 dc = 0
alter vy2 dc = 0
strcmp same1 $restplot $plusplot
strcmp same2 $plusplot $minusplot
if $same1 = 0 or $same2 = 0
  echo "error: an operating point is missing"
  quit 1
end
let k = ($up - $down) / 20m
echo "gain ratio k is $&k"
if k lt 0.5 or k gt 2
  echo "error: the cell's gain ratio k is out of range, offset not taken"
  quit 1
end
let offset = 1000 * $rest / k
set offset = "$&offset"

* supply current of the cell and its IB, from a transient at rest
tran 0.1u 20u
let current = 1
meas tran current avg i(vcell) from=10u to=20u
if current ge 0
  echo "error: no supply current measured"
  quit 1
end
let current_ua = -current * 1e6
set current_ua = "$&current_ua"

* drive: the load current at which X leaves its unloaded level by 1 mV, sourced and sunk, from a slow
* ramp of the pull source, because a dc sweep of the pull needs gmin steps at every point
let floor = $xrest - 1
let ceiling = $xrest + 1
if floor lt 0
  let floor = 0
end
if ceiling gt supply
  let ceiling = supply
end
alter @vpull[pwl] = [ 0 $&floor 1m $&ceiling ]
tran 1u 1m 0 1u
let load = (v(pull) - v(X)) / 2k
let shift = abs(v(X) - v(VREF) - $rest)
if vecmax(load) le 50u or vecmin(load) ge -50u
  echo "error: the pull ramp does not reach 50 uA each way"
  quit 1
end

* a side that stays within 1 mV over the whole ramp is given the largest current reached, a lower bound
let sourced = 1
let sunk = -1
if vecmax(shift) lt 1m
  let sourced = vecmin(load)
  let sunk = vecmax(load)
else
  meas tran sourced find load when shift=1m cross=1
  meas tran sunk find load when shift=1m cross=last
end
if sourced gt 0 and vecmin(load) lt 0
  let sourced = vecmin(load)
end
if sunk lt 0 and vecmax(load) gt 0
  let sunk = vecmax(load)
end
if sunk le 0 or sourced ge 0
  echo "error: the X shift of 1 mV is not found on either side of zero load"
  quit 1
end
let drive = -sourced * 1e6
if sunk lt -sourced
  let drive = sunk * 1e6
end
echo "x sources $&sourced A and sinks $&sunk A within 1 mV"
set drive = "$&drive"
alter vpull dc = $xrest

* output resistance up to 1 kHz at rest and at 50 uA each way, with the 2 kohm pull taken out
set routworst = 0
foreach step 0 0.1 -0.1
  let level = $xrest + $step
  alter vpull dc = $&level
  op
  let at = (v(pull) - v(X)) / 2k * 1e6
  set at = "$&at"
  set opplot = $curplot
  ac dec 10 10 1k
  set acplot = $curplot
  strcmp fresh $opplot $acplot
  if $fresh = 0
    echo "error: the ac run at $at uA is missing"
    quit 1
  end
  let z = v(X) / 1
  let rout = mag(1 / (1 / z - 1 / 2k))
  let worst = vecmax(rout)
  let lowest = rout[0]
  echo "x output resistance $&worst ohm up to 1 kHz, $&lowest ohm at 10 Hz, at $at uA"
  if worst gt $routworst
    set routworst = "$&worst"
  end
end

echo "x_rout_ohm = $routworst"
echo "x_drive_ua = $drive"
echo "cell_current_ua = $current_ua"
echo "cell_offset_mv = $offset"
quit 0
.endc

.end
