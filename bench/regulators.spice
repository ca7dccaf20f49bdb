conveyor regulation loops and Z output resistance over the swing

.include bench/fixture.spice

* the cell alone, its IB from the bias block, inputs at a stiff mid-rail and the X loop closed at the pin
vdd VDD 0 {vdd}
vref VREF 0 {vdd/2}
xibias IBIAS VDD ibias_source
xbias IBIAS ib_cell VDD VDD VDD VDD VDD 0 bias
vy1 Y1 VREF 0
vy2 Y2 VREF 0
xcell Y1 Y2 VREF X X Z ib_cell VDD 0 ddcc

* X loaded by 2 kohm to a pull source, Z held by a source that also drives it for its output resistance
rpull X pull 2k
vpull pull 0 {vdd/2}
vz Z 0 dc {vdd/2} ac 0

* idle ac current probes on the input and the output of each loop's amplifier, joined to the cell's own nets
is1 0 xcell.reg_p dc 0 ac 0
ig1 0 xcell.zgate_p dc 0 ac 0
is2 0 xcell.reg_n dc 0 ac 0
ig2 0 xcell.zgate_n dc 0 ac 0
is3 0 xcell.regx_p dc 0 ac 0
ig3 0 xcell.xgate_p dc 0 ac 0
is4 0 xcell.regx_n dc 0 ac 0
ig4 0 xcell.xgate_n dc 0 ac 0

.control
set num_threads=1
set names = ( zreg_p zreg_n xreg_p xreg_n )
set senses = ( reg_p reg_n regx_p regx_n )
set gates = ( zgate_p zgate_n xgate_p xgate_n )
save X VREF pull vz#branch xcell.reg_p xcell.zgate_p xcell.reg_n xcell.zgate_n xcell.regx_p xcell.xgate_p
+ xcell.regx_n xcell.xgate_n

* dc points: rest, X sourcing and sinking 30 uA with Z at VREF, then Z held 0.2 V from each rail with X at
* the matching current, as the instrumentation stage's 2 kohm and 20 kohm set it
let supply = @vdd[dc]
let mid = supply / 2
let zlevel = vector(5) * 0 + mid
let zlevel[3] = 0.2
let zlevel[4] = supply - 0.2
let offset = -(zlevel - mid) / 10
let offset[1] = -60m
let offset[2] = 60m
let pmloop = vector(5) * 0 + 1000

* X level at rest, from which the pull source sets the X current
op
set restplot = $curplot
let xrest = v(X)
let rest = v(X) - v(VREF)
if abs(rest) gt 20m
  echo "error: X rests $&rest V from VREF, the cell does not follow"
  quit 1
end
set xrest = "$&xrest"

set lastplot = $restplot
foreach point 0 1 2 3 4
  let level = const.zlevel[$point]
  let pulled = $xrest + const.offset[$point]
  set zv = "$&level"
  alter vz dc = $&level
  alter vpull dc = $&pulled
  op
  strcmp fresh $lastplot $curplot
  if $fresh = 0
    echo "error: point $point, the operating point is missing"
    quit 1
  end
  set lastplot = $curplot
  let xload = (v(X) - v(pull)) / 2k * 1e6
  let zload = i(vz) * 1e6
  let shift = v(X) - v(VREF)
  if abs(shift) gt 20m
    echo "error: point $point, X is $&shift V from VREF"
    quit 1
  end
  echo "point $point: Z at $zv V, X sources $&xload uA, Z sources $&zload uA"

  foreach n 1 2 3 4
    set name = $names[$n]
    set sense = $senses[$n]
    set gate = $gates[$n]

    * inject at the amplifier's input, then at its output
    alter is$n acmag = 1
    ac dec 40 10 10g
    alter is$n acmag = 0
    set senseplot = $curplot
    alter ig$n acmag = 1
    ac dec 40 10 10g
    alter ig$n acmag = 0
    set gateplot = $curplot
    strcmp fresh $lastplot $senseplot
    strcmp fresh2 $senseplot $gateplot
    if $fresh = 0 or $fresh2 = 0
      echo "error: $name point $point, an ac run is missing"
      quit 1
    end
    set lastplot = $curplot

    * the closed-loop impedances at the amplifier's input and output give the return ratio of the loop
    * between them, T = -Zio Zoi / (Zii Zoo), which is -Yio Yoi / (Yii Yoo) of the cell reduced to those two
    * nodes with its other loops closed. the pair is taken across the small amplifier device, whose
    * gate-drain capacitance is then the only two-way coupling. across the wide pass device its gate-source
    * capacitance would count as loop gain and read the margin 7 to 27 deg below a break at its gate.
    let zii = {$senseplot}.v(xcell.$sense)
    let zoi = {$senseplot}.v(xcell.$gate)
    let zio = v(xcell.$sense)
    let zoo = v(xcell.$gate)
    let gain = -zio * zoi / (zii * zoo)
    let gaindb = db(gain)
    let phase = 180 / pi * cph(gain)
    let last = length(gain) - 1
    let lowest = gaindb[0]
    let dcsign = real(gain[0])

    * a loop may open only at the Z ends, where its pass device can be in triode. the comparisons are
    * written so that a ratio that is not a number fails
    if lowest gt 0 and dcsign le 0
      echo "error: $name point $point, the return ratio is not negative feedback at the lowest frequency"
      quit 1
    end
    let regulating = 0
    if lowest gt 0 and dcsign gt 0
      let regulating = 1
    end
    if $point lt 3 and regulating lt 1
      echo "error: $name point $point, the loop does not regulate, $&lowest dB at 10 Hz"
      quit 1
    end
    let peak = vecmax(gaindb)
    let finite = 0
    if peak gt -1e3 and peak lt 1e3
      let finite = 1
    end
    if finite lt 1
      echo "error: $name point $point, the return ratio cannot be read from the probes"
      quit 1
    end
    if peak le 0
      echo "$name point $point: below unity gain at every frequency, $&peak dB at most, so the loop is open"
      continue
    end
    if gaindb[last] ge 0
      echo "error: $name point $point, the ratio is above unity at the top of the sweep"
      quit 1
    end

    * every unity crossing is judged by its angle from -1
    let above = gaindb gt 0
    let crossings = mean(abs(above[1, last] - above[0, last - 1])) * last
    let pm = 180
    let count = 0
    while count lt crossings - 0.5
      let count = count + 1
      let fcross = -1
      let pcross = -1e6
      meas ac fcross when gaindb=0 cross=$&count
      meas ac pcross find phase at=fcross
      if fcross le 0 or pcross le -1e6
        echo "error: $name point $point, unity crossing $&count not found"
        quit 1
      end
      let angle = pcross
      while angle gt 180
        let angle = angle - 360
      end
      while angle le -180
        let angle = angle + 360
      end
      let margin = 180 - abs(angle)
      if pcross lt -180
        let margin = 180 + pcross
      end
      echo "$name point $point: unity gain at $&fcross Hz, phase $&pcross deg, margin $&margin deg"
      if margin lt pm
        let pm = margin
      end
    end

    * lag past -180 deg above unity is conditional stability, and its depth is the margin
    let lagged = phase * above + 1e6 * (1 - above)
    let lag = vecmin(lagged)
    if lag le -180 and 180 + lag lt pm
      let pm = 180 + lag
      echo "$name point $point: phase reaches $&lag deg above unity gain"
    end
    echo "$name point $point: loop gain $&lowest dB at 10 Hz, phase margin $&pm deg"
    if pm lt const.pmloop[$n]
      let const.pmloop[$n] = pm
    end
  end
end

* a loop open at every point has no margin to report
foreach n 1 2 3 4
  if const.pmloop[$n] gt 999
    echo "error: $names[$n] is open at every point"
    quit 1
  end
end
let margins = const.pmloop
let worst = vecmin(margins)
let pmzp = margins[1]
let pmzn = margins[2]
let pmxp = margins[3]
let pmxn = margins[4]
set worst = "$&worst"
set pmzp = "$&pmzp"
set pmzn = "$&pmzn"
set pmxp = "$&pmxp"
set pmxn = "$&pmxn"

* Z output resistance from 10 Hz to 1 kHz at nine levels from 0.2 V to VDD - 0.2 V, X at the matching current
set rworst = 1e30
set rlevel = 0
foreach step 0 1 2 3 4 5 6 7 8
  let level = 0.2 + (const.supply - 0.4) * $step / 8
  let pulled = $xrest - (level - const.mid) / 10
  set zv = "$&level"
  alter vz dc = $&level
  alter vpull dc = $&pulled
  op
  set opplot = $curplot
  let shift = v(X) - v(VREF)
  if abs(shift) gt 20m
    echo "error: Z at $zv V, X is $&shift V from VREF"
    quit 1
  end
  alter vz acmag = 1
  ac dec 10 10 1k
  alter vz acmag = 0
  set acplot = $curplot
  strcmp fresh $opplot $acplot
  strcmp fresh2 $lastplot $opplot
  if $fresh = 0 or $fresh2 = 0
    echo "error: Z at $zv V, a run is missing"
    quit 1
  end
  set lastplot = $acplot
  let rout = 1e-6 / mag(i(vz))
  let smallest = vecmin(rout)
  let lowest = rout[0]
  let valid = 0
  if smallest gt 0 and smallest lt 1e12
    let valid = 1
  end
  if valid lt 1
    echo "error: Z at $zv V, no output current is measured"
    quit 1
  end
  echo "z output resistance $&smallest Mohm up to 1 kHz, $&lowest Mohm at 10 Hz, Z at $zv V"
  if smallest lt $rworst
    set rworst = "$&smallest"
    set rlevel = $zv
  end
end

echo "pm_zreg_p = $pmzp"
echo "pm_zreg_n = $pmzn"
echo "pm_xreg_p = $pmxp"
echo "pm_xreg_n = $pmxn"
echo "pm_regulators = $worst"
echo "z_rout_mohm = $rworst"
echo "z_rout_level_v = $rlevel"
quit 0
.endc

.end
