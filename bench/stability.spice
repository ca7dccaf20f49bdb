loop gain of the channel's five conveyor loops, and its VREF source range

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include bench/fixture.spice

vdd VDD 0 {vdd}

* reference source with its largest resistance, a 1 F bypass that makes it stiff from 10 Hz up,
* and a probe that drives VREF against the source to read the channel's admittance there
.param rsource = 100
vref mid 0 {vdd/2}
rref mid ref_side {rsource}
cref mid ref_side 1
vp_vref ref_side VREF dc 0 ac 0
xib IBIAS VDD ibias_source

* bridge, moved to each dc point from the control block
vsp SP 0 {vdd/2}
vsn SN 0 {vdd/2}
xbridge SP SN INP INN bridge

* the channel's own wiring, with a probe between each X and its feedback pin
xbias IBIAS ib_inst ib_sum ib_bp ib_lp ib_buf VDD 0 bias
xinst INP INN VREF vf x_inst fb_inst ib_inst VDD 0 inst_amp
xfilter vf VREF LP BP x_bp fb_bp x_sum fb_sum x_lp fb_lp ib_bp ib_sum ib_lp VDD 0 biquad
xbuffer LP OUT fb_buffer VREF ib_buf VDD 0 buffer
cwvf vf 0 30f
cwref VREF 0 100f
cwib1 ib_inst 0 20f
cwib2 ib_sum 0 20f
cwib3 ib_bp 0 20f
cwib4 ib_lp 0 20f
cwib5 ib_buf 0 20f
xload OUT VREF adc_load

* tian probes, idle until the control block gives one of them an ac value
vp_inst x_inst fb_inst dc 0 ac 0
ip_inst 0 x_inst dc 0 ac 0
vp_sum x_sum fb_sum dc 0 ac 0
ip_sum 0 x_sum dc 0 ac 0
vp_bp x_bp fb_bp dc 0 ac 0
ip_bp 0 x_bp dc 0 ac 0
vp_lp x_lp fb_lp dc 0 ac 0
ip_lp 0 x_lp dc 0 ac 0
vp_buffer OUT fb_buffer dc 0 ac 0
ip_buffer 0 OUT dc 0 ac 0

.control
set num_threads=1
save OUT VREF x_inst x_sum x_bp x_lp vp_inst#branch vp_sum#branch vp_bp#branch vp_lp#branch vp_buffer#branch
+ vp_vref#branch

* dc points as bridge voltages: quiescent, common mode at 0.1 V and VDD - 0.1 V,
* then +60 mV and -60 mV differential at mid-rail
let supply = @vdd[dc]
let cm = vector(5) * 0 + supply / 2
let dm = vector(5) * 0
let cm[1] = 0.1
let cm[2] = supply - 0.1
let dm[3] = 60m
let dm[4] = -60m
let plus = cm + dm / 2
let minus = cm - dm / 2
let expect = 10 * dm
let rsource = @rref[resistance]

foreach loop inst sum bp lp buffer vref
  set xnode = x_$loop
  strcmp isbuffer $loop buffer
  if $isbuffer = 0
    set xnode = OUT
  end
  strcmp isvref $loop vref
  set pmworst = 1000
  set ugfworst = 1e12

  foreach point 0 1 2 3 4
    let vplus = const.plus[$point]
    let vminus = const.minus[$point]
    alter vsp dc = $&vplus
    alter vsn dc = $&vminus

    * the dc point must be the one intended
    op
    let swing = v(OUT) - v(VREF) - const.expect[$point]
    if abs(swing) gt 0.15
      echo "error: $loop point $point, OUT - VREF is $&swing V off its intended level"
      quit 1
    end

    if $isvref = 0
      * VREF driven against its stiff source: rsource times the channel's admittance at VREF is the ratio
      * whose Nyquist plot decides stability with any source resistance from 0 to rsource
      set opplot = $curplot
      alter vp_vref acmag = 1
      ac dec 40 10 1g
      alter vp_vref acmag = 0
      set acplot = $curplot
      strcmp fresh $opplot $acplot
      if $fresh = 0
        echo "error: point $point, the ac run at VREF is missing"
        quit 1
      end
      let gain = const.rsource * i(vp_vref) / v(VREF)
      let gaindb = db(gain)
      let phase = 180 / pi * cph(gain)

      * a crossing of the negative real axis outside the unit circle is a source resistance in range
      * that closes an unstable loop, and so is a dc ratio at or beyond -1
      let last = length(gain) - 1
      let re = real(gain)
      let im = imag(gain)
      let flips = (im[1, last] * im[0, last - 1] le 0) * (re[1, last] lt 0) * (gaindb[1, last] ge 0)
      let unsafe = vecmax(flips)
      if unsafe gt 0 or re[0] le -1
        echo "error: point $point, a VREF source below $&rsource ohm leaves the channel unstable"
        quit 1
      end
    else
      * Tian's voltage run, then current run, with VREF stiff so that its return stays out of the loop
      alter vp_$loop acmag = 1
      ac dec 40 10 1g
      set vplot = $curplot
      alter vp_$loop acmag = 0
      alter ip_$loop acmag = 1
      ac dec 40 10 1g
      set iplot = $curplot
      alter ip_$loop acmag = 0
      strcmp fresh $vplot $iplot
      if $fresh = 0
        echo "error: $loop point $point, an ac run is missing"
        quit 1
      end
      let v1 = {$vplot}.v($xnode)
      let i1 = {$vplot}.i(vp_$loop)
      let v2 = v($xnode)
      let i2 = i(vp_$loop)
      let gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
      let gaindb = db(gain)
      let phase = 180 / pi * cph(gain)
      let last = length(gain) - 1

      let dcsign = real(gain[0])
      if dcsign le 0
        echo "error: $loop point $point, the return ratio is not negative feedback at the lowest frequency"
        quit 1
      end
    end

    * above the sweep, a conveyor loop must be below unity and the VREF ratio must be capacitive
    let top = phase[last]
    while top gt 180
      let top = top - 360
    end
    while top le -180
      let top = top + 360
    end
    if gaindb[last] ge 0 and ($isvref ne 0 or abs(top - 90) gt 45)
      echo "error: $loop point $point, the ratio cannot be judged above the sweep"
      quit 1
    end

    * every unity crossing is judged by its angle from -1
    let above = gaindb gt 0
    let crossings = mean(abs(above[1, last] - above[0, last - 1])) * last
    let pm = 180
    let ugf = 0
    let count = 0
    while count lt crossings - 0.5
      let count = count + 1
      let fcross = -1
      let pcross = -1e6
      meas ac fcross when gaindb=0 cross=$&count
      meas ac pcross find phase at=fcross
      if fcross le 0 or pcross le -1e6
        echo "error: $loop point $point, unity crossing $&count not found"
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
      echo "$loop point $point: unity gain at $&fcross Hz, phase $&pcross deg, margin $&margin deg"
      if margin lt pm
        let pm = margin
      end
      let ugf = fcross
    end
    if $isvref ne 0 and crossings lt 0.5
      echo "error: $loop point $point, no unity crossing"
      quit 1
    end

    * lag past -180 deg above unity is conditional stability, and its depth is the margin
    let lagged = phase * above + 1e6 * (1 - above)
    let lag = vecmin(lagged)
    if lag le -180 and 180 + lag lt pm
      let pm = 180 + lag
      echo "$loop point $point: phase reaches $&lag deg above unity gain"
    end

    echo "$loop point $point: phase margin $&pm deg"
    if pm lt $pmworst
      set pmworst = "$&pm"
    end
    if $isvref ne 0 and ugf lt $ugfworst
      set ugfworst = "$&ugf"
    end
  end

  let ugfmhz = $ugfworst / 1e6
  set pm_$loop = "$pmworst"
  set ugf_$loop = "$&ugfmhz"
end

* figures only once every loop has been measured
echo "pm_inst = $pm_inst"
echo "pm_sum = $pm_sum"
echo "pm_bp = $pm_bp"
echo "pm_lp = $pm_lp"
echo "pm_buffer = $pm_buffer"
echo "pm_vref = $pm_vref"
echo "ugf_inst_mhz = $ugf_inst"
echo "ugf_sum_mhz = $ugf_sum"
echo "ugf_bp_mhz = $ugf_bp"
echo "ugf_lp_mhz = $ugf_lp"
echo "ugf_buffer_mhz = $ugf_buffer"
quit 0
.endc

.end
