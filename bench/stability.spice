loop gain of the channel's five conveyor loops

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include bench/fixture.spice

vdd VDD 0 {vdd}
xref VREF 0 vref_source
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

foreach loop inst sum bp lp buffer
  set xnode = x_$loop
  strcmp isbuffer $loop buffer
  if $isbuffer = 0
    set xnode = OUT
  end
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

    * voltage run, then current run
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

    * Tian's combination of the two runs
    let v1 = {$vplot}.v($xnode)
    let i1 = {$vplot}.i(vp_$loop)
    let v2 = v($xnode)
    let i2 = i(vp_$loop)
    let gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let gaindb = db(gain)
    let phase = 180 / pi * cph(gain)

    * the loop's own crossing is the last one, falling, with no other within a decade below it.
    * the filter loop and the VREF return close around the same conveyor and can add a crossing
    * near the filter corner, far below.
    let ugf = -1
    meas ac ugf when gaindb=0 cross=last
    if ugf le 0
      echo "error: $loop point $point, loop gain never crosses unity"
      quit 1
    end
    let last = length(gaindb) - 1
    let above = gaindb gt 0
    let near = frequency ge ugf / 10
    let crossings = mean(abs(above[1, last] - above[0, last - 1]) * near[1, last]) * last
    let tail = gaindb[last]
    if abs(crossings - 1) gt 0.5 or tail ge 0
      echo "error: $loop point $point, $&crossings unity crossings near $&ugf Hz"
      quit 1
    end

    let phase_ugf = -1e6
    meas ac phase_ugf find phase at=ugf
    if phase_ugf le -1e6
      echo "error: $loop point $point, phase margin not found"
      quit 1
    end
    let pm = 180 + phase_ugf
    while pm gt 180
      let pm = pm - 360
    end
    while pm le -180
      let pm = pm + 360
    end
    echo "$loop point $point: phase margin $&pm deg, unity gain at $&ugf Hz"
    if pm lt $pmworst
      set pmworst = "$&pm"
    end
    if ugf lt $ugfworst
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
echo "ugf_inst_mhz = $ugf_inst"
echo "ugf_sum_mhz = $ugf_sum"
echo "ugf_bp_mhz = $ugf_bp"
echo "ugf_lp_mhz = $ugf_lp"
echo "ugf_buffer_mhz = $ugf_buffer"
quit 0
.endc

.end
