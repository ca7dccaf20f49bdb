* conveyor cell input gm and gain ratio against input common mode
.include bench/fixture.spice
.include netlist/bias.spice

vdd VDD 0 {vdd}
xvref VREF 0 vref_source
xibias IBIAS VDD ibias_source
xbias IBIAS ib_ratio ib_gm VDD VDD VDD VDD 0 bias

* differential drive, 1 V ac split across y1 and y2
vy1 y1_src 0 {vdd/2} ac 0.5
vy2 y2_src 0 {vdd/2} ac -0.5
ry1 y1_src Y1 500
ry2 y2_src Y2 500

* ratio cell: a conveyor with 2 kohm on x and xf taken at the resistor, so that
* x - VREF = k (y1 - y2) with k = gm1/gm2 inside the closed loop
xratio Y1 Y2 VREF x_ratio x_ratio VREF ib_ratio VDD 0 ddcc
xrx x_ratio VREF 0 sky130_fd_pr__res_high_po w=5.73 l=34.05

* gm cell: the same conveyor, dc loop closed, with both class-ab gate nodes
* held at ac ground, so that the summed ac current is the short-circuit
* output current of the first pair alone
xgm Y1 Y2 VREF x_gm x_gm VREF ib_gm VDD 0 ddcc
xrxg x_gm VREF 0 sky130_fd_pr__res_high_po w=5.73 l=34.05
cshort_p xgm.gate_p short_p 1
vshort_p short_p 0 0
cshort_n xgm.gate_n short_n 1
vshort_n short_n 0 0

.csparam supply = {vdd}

.control
set num_threads=1
save Y1 Y2 VREF x_ratio VDD vshort_p#branch vshort_n#branch

setplot const
let steps = 17
let vcm = vector(steps)
let gm_us = vector(steps)
let kv = vector(steps)
let bad = 0
let i = 0
while i < steps
  let vcm[i] = 0.1 + i * (supply - 0.2) / (steps - 1)
  alter vy1 dc = vcm[i]
  alter vy2 dc = vcm[i]
  ac lin 1 1k 1k
  let vd = v(Y1) - v(Y2)
  let ratio = (v(x_ratio) - v(VREF)) / vd
  let current = (i(vshort_p) + i(vshort_n)) / vd
  let kv[i] = real(ratio)
  let gm_us[i] = mag(current) * 1e6
  if abs(imag(ratio)) > 0.01
    let bad = 1
  end
  if kv[i] < 0.5 or kv[i] > 2 or gm_us[i] < 1 or gm_us[i] > 1000
    let bad = 1
  end
  let row_vcm = vcm[i]
  let row_gm = gm_us[i]
  let row_k = kv[i]
  echo "vcm $&row_vcm gm_us $&row_gm k $&row_k"
  let i = i + 1
end

* the middle step sits exactly at vdd/2
let mid = 8
let gm_dev = abs(gm_us / gm_us[mid] - 1) * 100
let k_dev = abs(kv / kv[mid] - 1) * 100
let gm_spread = vecmax(gm_dev)
let k_spread = vecmax(k_dev)
let k_mid = abs(kv[mid] - 1) * 100
if bad = 0
  echo "gm_spread_pct = $&gm_spread"
  echo "k_spread_pct = $&k_spread"
  echo "k_mid_error_pct = $&k_mid"
else
  echo "error: a common-mode step gave no valid gain ratio or gm"
  quit 1
end
.endc

.end
