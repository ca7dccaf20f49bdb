channel harmonic distortion of a full-swing tone

.include netlist/inst_amp.spice
.include netlist/biquad.spice
.include netlist/buffer.spice
.include netlist/channel.spice
.include bench/fixture.spice

.param freq = 10k
.param amplitude = 30m
.param settle = 100u
.param stop = {settle + 6/freq}

vdd VDD 0 {vdd}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* 120 mVpp across the bridge, split symmetrically about mid-rail
vsp SP 0 dc {vdd/2} sin({vdd/2} {amplitude} {freq} 0 0 0)
vsn SN 0 dc {vdd/2} sin({vdd/2} {amplitude} {freq} 0 0 180)
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

* tight tolerances and a 20 ns step ceiling hold the solver's own distortion far below -80 dB
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 10n {stop} {settle} 20n

.control
set num_threads=1
save OUT VREF
run

* six whole periods on a uniform 10 ns grid, the last point dropped
linearize OUT VREF
let source = @vsp[sin]
let f = source[2]
let y = v(OUT) - v(VREF)
let count = length(y) - 1
let span = time[count] - time[0]
if abs(span * f - 6) gt 1e-3
  echo "error: the transient does not cover six periods"
  quit 1
end
let t = time[0, count - 1] - time[0]
let y = y[0, count - 1]

* fourier terms of harmonics 1 to 9 by direct sums
let amp = vector(10) * 0
let k = 1
while k le 9
  let re = mean(y * cos(2 * pi * k * f * t))
  let im = mean(y * sin(2 * pi * k * f * t))
  let amp[k] = 2 * sqrt(re^2 + im^2)
  let k = k + 1
end

* settling, compared between the first and last three periods
let half = count / 2
let early = y[0, half - 1]
let late = y[half, count - 1]
let te = t[0, half - 1]
let tl = t[half, count - 1]
let e1 = 2 * sqrt(mean(early * cos(2 * pi * f * te))^2 + mean(early * sin(2 * pi * f * te))^2)
let l1 = 2 * sqrt(mean(late * cos(2 * pi * f * tl))^2 + mean(late * sin(2 * pi * f * tl))^2)
let drift = abs(mean(early) - mean(late))
let a1 = amp[1]
echo "fundamental $&a1 V, first half $&e1 V, second half $&l1 V, dc drift $&drift V"

if a1 lt 0.5 or a1 gt 0.7
  echo "error: fundamental out of range, distortion not taken"
  quit 1
end
if abs(e1 - l1) gt 1e-3 * amp[1] or drift gt 1m
  echo "error: output not settled, distortion not taken"
  quit 1
end

let harmonics = amp[2, 9]
let thd_db = 10 * log10(mean(harmonics^2) * 8) - 20 * log10(amp[1])
let hd2_db = 20 * log10(amp[2] / amp[1])
let hd3_db = 20 * log10(amp[3] / amp[1])
let out_vpp = vecmax(y) - vecmin(y)
echo "thd_db = $&thd_db"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "out_vpp = $&out_vpp"
quit 0
.endc

.end
