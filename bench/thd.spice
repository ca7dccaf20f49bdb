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
save OUT LP VREF xdut.x_inst xdut.vf
run

* a missing vector fails only its own let, so probed keeps zero and the deck stops here
let probed = 0
let probed = length(v(xdut.x_inst)) * length(v(xdut.vf))
if probed eq 0
  echo "error: the channel has no net x_inst or vf"
  quit 1
end

* six whole periods on a uniform 10 ns grid, the last point dropped
linearize OUT LP VREF xdut.x_inst xdut.vf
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
let x_signal = v(xdut.x_inst) - v(VREF)
let x_signal = x_signal[0, count - 1]
let vf_signal = v(xdut.vf) - v(VREF)
let vf_signal = vf_signal[0, count - 1]
let lp_signal = v(LP) - v(VREF)
let lp_signal = lp_signal[0, count - 1]

* fourier terms of harmonics 1 to 9 by direct sums
let x_re = vector(10) * 0
let x_im = vector(10) * 0
let vf_re = vector(10) * 0
let vf_im = vector(10) * 0
let lp_re = vector(10) * 0
let lp_im = vector(10) * 0
let out_re = vector(10) * 0
let out_im = vector(10) * 0
let k = 1
while k le 9
  let cosine = cos(2 * pi * k * f * t)
  let sine = sin(2 * pi * k * f * t)
  let x_re[k] = mean(x_signal * cosine)
  let x_im[k] = mean(x_signal * sine)
  let vf_re[k] = mean(vf_signal * cosine)
  let vf_im[k] = mean(vf_signal * sine)
  let lp_re[k] = mean(lp_signal * cosine)
  let lp_im[k] = mean(lp_signal * sine)
  let out_re[k] = mean(y * cosine)
  let out_im[k] = mean(y * sine)
  let k = k + 1
end
let x_amp = 2 * sqrt(x_re^2 + x_im^2)
let vf_amp = 2 * sqrt(vf_re^2 + vf_im^2)
let lp_amp = 2 * sqrt(lp_re^2 + lp_im^2)
let amp = 2 * sqrt(out_re^2 + out_im^2)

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

* stages, X at a tenth of the swing of the others
let x1 = x_amp[1]
let vf1 = vf_amp[1]
let lp1 = lp_amp[1]
if x1 lt 0.05 or x1 gt 0.07 or vf1 lt 0.5 or vf1 gt 0.7 or lp1 lt 0.5 or lp1 gt 0.7
  echo "error: fundamental of X $&x1 V, vf $&vf1 V or LP $&lp1 V out of range, stages not taken"
  quit 1
end

* z copy's share, vf less X's harmonics carried at the vf/X gain of the fundamental
* the sums give the conjugates of the usual phasors, which keeps their products and quotients consistent
let x_power = x_re[1]^2 + x_im[1]^2
let gain_re = (vf_re[1] * x_re[1] + vf_im[1] * x_im[1]) / x_power
let gain_im = (vf_im[1] * x_re[1] - vf_re[1] * x_im[1]) / x_power
let copy_re = vf_re - gain_re * x_re + gain_im * x_im
let copy_im = vf_im - gain_re * x_im - gain_im * x_re
let copy_amp = 2 * sqrt(copy_re^2 + copy_im^2)
let gain = sqrt(gain_re^2 + gain_im^2)
let gain_deg = -180 / pi * atan(gain_im / gain_re)
echo "vf/X gain $&gain at $&gain_deg deg"

* ngspice takes the log of zero as -inf without an error
if vecmin(x_amp[1, 9]) eq 0 or vecmin(vf_amp[1, 9]) eq 0 or vecmin(lp_amp[1, 9]) eq 0 or vecmin(amp[1, 9]) eq 0 or vecmin(copy_amp[2, 9]) eq 0
  echo "error: a harmonic is exactly zero, distortion not taken"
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

let harmonics = x_amp[2, 9]
let x_thd_db = 10 * log10(mean(harmonics^2) * 8) - 20 * log10(x1)
let x_hd2_db = 20 * log10(x_amp[2] / x1)
let x_hd3_db = 20 * log10(x_amp[3] / x1)
echo "x_thd_db = $&x_thd_db"
echo "x_hd2_db = $&x_hd2_db"
echo "x_hd3_db = $&x_hd3_db"

let harmonics = vf_amp[2, 9]
let vf_thd_db = 10 * log10(mean(harmonics^2) * 8) - 20 * log10(vf1)
let vf_hd2_db = 20 * log10(vf_amp[2] / vf1)
let vf_hd3_db = 20 * log10(vf_amp[3] / vf1)
echo "vf_thd_db = $&vf_thd_db"
echo "vf_hd2_db = $&vf_hd2_db"
echo "vf_hd3_db = $&vf_hd3_db"

let harmonics = lp_amp[2, 9]
let lp_thd_db = 10 * log10(mean(harmonics^2) * 8) - 20 * log10(lp1)
let lp_hd2_db = 20 * log10(lp_amp[2] / lp1)
let lp_hd3_db = 20 * log10(lp_amp[3] / lp1)
echo "lp_thd_db = $&lp_thd_db"
echo "lp_hd2_db = $&lp_hd2_db"
echo "lp_hd3_db = $&lp_hd3_db"

let harmonics = copy_amp[2, 9]
let copy_thd_db = 10 * log10(mean(harmonics^2) * 8) - 20 * log10(vf1)
let copy_hd2_db = 20 * log10(copy_amp[2] / vf1)
let copy_hd3_db = 20 * log10(copy_amp[3] / vf1)
echo "copy_thd_db = $&copy_thd_db"
echo "copy_hd2_db = $&copy_hd2_db"
echo "copy_hd3_db = $&copy_hd3_db"
quit 0
.endc

.end
