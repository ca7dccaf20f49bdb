* conveyor cell z/x current transfer with the biquad resistors on x
.include bench/fixture.spice

vdd VDD 0 {vdd}
xvref VREF 0 vref_source
xibias IBIAS VDD ibias_source
xbias IBIAS ib_r1 ib_r2 VDD VDD VDD VDD 0 bias

* y1 carries the ac drive, y2 and y3 rest at VREF
vy1 Y1 VREF dc 0 ac 1

* R1 on x: xf taken at the pin, the ammeter sits between the pin and the
* resistor so that it reads the load current alone
xr1cell Y1 VREF VREF x_r1 x_r1 z_r1 ib_r1 VDD 0 ddcc
vix_r1 x_r1 load_r1 0
xr1 load_r1 VREF 0 sky130_fd_pr__res_high_po w=1.41 l=80.26
viz_r1 z_r1 VREF 0

* R2, two R1 units
xr2cell Y1 VREF VREF x_r2 x_r2 z_r2 ib_r2 VDD 0 ddcc
vix_r2 x_r2 load_r2 0
xr2a load_r2 r2_mid 0 sky130_fd_pr__res_high_po w=1.41 l=80.26
xr2b r2_mid VREF 0 sky130_fd_pr__res_high_po w=1.41 l=80.26
viz_r2 z_r2 VREF 0

.control
set num_threads=1
save vix_r1#branch viz_r1#branch vix_r2#branch viz_r2#branch

* zero input: z current of the R1 cell at its operating point, out of the pin
op
let zerr = i(viz_r1) * 1e6
let xrest = i(vix_r1) * 1e6
set zerr_text = "$&zerr"
set xrest_text = "$&xrest"

ac dec 20 1k 300k
let ratio_r1 = i(viz_r1) / i(vix_r1)
let ratio_r2 = i(viz_r2) / i(vix_r2)
let error_r1 = 100 * mag(ratio_r1[0] - 1)
let error_r2 = 100 * mag(ratio_r2[0] - 1)
let mag_r1 = 100 * vecmax(abs(mag(ratio_r1) - 1))
let mag_r2 = 100 * vecmax(abs(mag(ratio_r2) - 1))
let phase_r1 = vecmax(abs(180 / pi * ph(ratio_r1)))
let phase_r2 = vecmax(abs(180 / pi * ph(ratio_r2)))
let low = vecmin(real(ratio_r1))
if vecmin(real(ratio_r2)) < low
  let low = vecmin(real(ratio_r2))
end
let high = vecmax(real(ratio_r1))
if vecmax(real(ratio_r2)) > high
  let high = vecmax(real(ratio_r2))
end
echo "ratio at 1 khz, R1 $&error_r1 % R2 $&error_r2 %"
echo "magnitude error R1 $&mag_r1 % R2 $&mag_r2 %, phase R1 $&phase_r1 deg R2 $&phase_r2 deg"
echo "x current at rest $xrest_text ua"

* a swapped sign or a dead copy gives a ratio far from 1
if low > 0.5 and high < 1.5
  let zx_ratio = error_r1
  if error_r2 > zx_ratio
    let zx_ratio = error_r2
  end
  let zx_mag = mag_r1
  if mag_r2 > zx_mag
    let zx_mag = mag_r2
  end
  let zx_phase = phase_r1
  if phase_r2 > zx_phase
    let zx_phase = phase_r2
  end
  echo "zx_ratio_error_pct = $&zx_ratio"
  echo "zx_mag_error_pct = $&zx_mag"
  echo "zx_phase_deg = $&zx_phase"
  echo "zerr_ua = $zerr_text"
else
  echo "error: z/x current ratio out of range, $&low to $&high"
  quit 1
end
.endc

.end
