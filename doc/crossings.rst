Crossing runs
=============

Each block's shortest bench was run once outside CI, with ``make
crossings``, at the crossings of the specification's ranges that the
sign-off corners do not reach. The corners are those of
bench/crossings.toml: ss at -40 C and 1.62 V with low R and C, ff at 85 C
and 1.62 V with high R and C, ss at 85 C and 1.62 V with high R and C for
the distortion bench, and sf and fs at 1.62 V at both ends of the
temperature range for the cell's gm_cm bench. Every figure is from the
extracted conveyor in every instance, with the bias block's schematic, run
at commit c645889, with the 0.9 pF Miller capacitors. The 0.1 pF
capacitor on the n-side X regulator came later and was not in these runs.
No run used mismatch. Failures are kept as they were printed.

===========================  ================  ==================  ==================  ========================================
bench and figure             ss, -40 C,        ff, 85 C, 1.62 V,   ss, 85 C, 1.62 V,   limit
                             1.62 V, low R C   high R C            high R C
===========================  ================  ==================  ==================  ========================================
gain (V/V)                   10.009            9.949                                   9.8 to 10.2
filter Q                     0.702             0.707                                   0.672 to 0.742
filter f0 (kHz)              135.7             74.8
start-up (us)                6.0               7.6                                     at most 100
pm inst / sum / bp / lp      84.1 / 66.7 /     84.4 / 66.3 /                           at least 45
(deg)                        66.2 / 66.5       73.3 / 66.3
pm buffer (deg)              47.4              66.2                                    at least 45
pm_vref (deg)                92.7              92.4                                    at least 45
ugf bp / sum / lp (MHz)      4.66 / 4.80 /     3.09 / 3.16 /                           at least 10 (missed at every corner)
                             5.69              3.96
gm_spread (%)                10.9              13.0                                    at most 15
k_spread (%)                 0.46              **2.006**                               at most 2
k_mid (%)                    0.077             0.419                                   at most 0.5
thd, 10 kHz (dB)                                                   -52.0               at most -60 (missed at every corner)
thd, 50 kHz (dB)                                                   -50.8               at most -60 (missed at every corner)
===========================  ================  ==================  ==================  ========================================

=============  =============  ==============  ==============
gm_cm corner   gm_spread (%)  k_spread (%)    k_mid (%)
=============  =============  ==============  ==============
sf, -40 C      13.9           0.69            0.36
sf, 85 C       6.7            1.13            0.17
fs, -40 C      **16.1**       **2.83**        0.12
fs, 85 C       **50.8**       **14.2**        **0.97**
=============  =============  ==============  ==============

Four crossings miss a row and are listed in signoff/pending. The buffer,
which missed its margin here with 0.8 pF Miller capacitors (42.9 deg on
the schematic), keeps 47.4 deg with 0.9 pF. With the later cell (1.0 pF and
output devices of twice the area, for the Z error current) the stability
bench alone was run again there (``signoff sim bench/crossings.toml
stability --corner ss_cold_rc_low`` at commit 2bb5f51, extracted conveyor)
and gave 44.57 deg, so that crossing is open again. The same run read
pm_inst 84.0, pm_sum 66.5, pm_bp 68.3, pm_lp 65.6 and pm_vref 92.9 deg,
and ugf_bp 3.83, ugf_sum 3.94 and ugf_lp 4.78 MHz. At ff, 85 C and 1.62 V with high
R and C, k moves by 2.006 % over common mode against 2 %. The worst
is fast pfets with slow nfets at 85 C, where the total input gm leaves a
dead zone of half its mid-rail value: the steering threshold, one
overdrive below a wide pfet's gate-source drop, no longer tracks the N
and P pairs' headroom when their thresholds move apart, and pair one's
pfets sit in triode at 0.1 V common mode. These need the cell mended
before the corners count as closed.

The bottom cascode gate was then made to follow the input pfets (design
notes, Folding nodes at skewed process), and ``make crossings`` runs the
flatness bench at the four skewed corners as well. On that cell, at
commit 27545f9 with the extracted conveyor, ``signoff sim
bench/crossings.toml`` read a k spread of 1.98 % at ff, 85 C and 1.62 V
with high R and C (gm_cm) and a buffer margin of 44.9 deg at ss, -40 C
and 1.62 V with low R and C (stability). The sf corners and fs at -40 C
meet the gm spread, and fs at 85 C still misses it. The figures of every
skewed corner are in that design note.
