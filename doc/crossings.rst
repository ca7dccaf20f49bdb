Crossing runs
=============

Each block's shortest bench was run once outside CI, with ``make
crossings``, at the crossings of the specification's ranges that the
sign-off corners do not reach. The corners are those of
bench/crossings.toml: ss at -40 C and 1.62 V with low R and C, ff at 85 C
and 1.62 V with high R and C, ss at 85 C and 1.62 V with high R and C for
the distortion bench, and sf and fs at 1.62 V at both ends of the
temperature range for the cell's gm_cm bench. Every figure is from the
schematic with its wire-load estimates, run at commit ab880a7, before the
channel simulated the extracted conveyor. On the extraction only the
gm_cm bench was rerun at fs, where the total gm moved by 50.8 % at 85 C
and 16.1 % at -40 C. No run used mismatch. Failures are kept as they
were printed.

===========================  ================  ==================  ==================  ========================================
bench and figure             ss, -40 C,        ff, 85 C, 1.62 V,   ss, 85 C, 1.62 V,   limit
                             1.62 V, low R C   high R C            high R C
===========================  ================  ==================  ==================  ========================================
gain (V/V)                   10.009            9.950                                   9.8 to 10.2
filter Q                     0.705             0.709                                   0.672 to 0.742
filter f0 (kHz)              136.0             75.0
start-up (us)                5.9               7.6                                     at most 100
pm inst / sum / bp / lp      84.2 / 66.4 /     83.9 / 66.1 /                           at least 45
(deg)                        65.7 / 66.3       72.5 / 66.1
pm buffer (deg)              **42.9**          64.7                                    at least 45
pm_vref (deg)                93.0              92.7                                    at least 45
ugf bp / sum / lp (MHz)      5.40 / 5.55 /     3.61 / 3.69 /                           at least 10 (missed at every corner)
                             6.53              4.61
gm_spread (%)                10.9              13.0                                    at most 15
k_spread (%)                 0.46              **2.003**                               at most 2
k_mid (%)                    0.077             0.406                                   at most 0.5
thd, 10 kHz (dB)                                                   -52.7               at most -60 (missed at every corner)
thd, 50 kHz (dB)                                                   -51.4               at most -60 (missed at every corner)
===========================  ================  ==================  ==================  ========================================

=============  =============  ==============  ==============
gm_cm corner   gm_spread (%)  k_spread (%)    k_mid (%)
=============  =============  ==============  ==============
sf, -40 C      13.6           0.69            0.36
sf, 85 C       6.9            1.13            0.17
fs, -40 C      **15.9**       **2.83**        0.11
fs, 85 C       **50.8**       **14.2**        **0.96**
=============  =============  ==============  ==============

Four crossings miss a row and are listed in signoff/pending. The buffer
loses margin with fast passives at ss and -40 C, where f0 rises to
136 kHz while the follower bandwidth stays near 5 MHz. The worst is fast
pfets with slow nfets at 85 C, where the total input gm leaves a dead zone
of half its mid-rail value: the steering threshold, one overdrive below a
wide pfet's gate-source drop, no longer tracks the N and P pairs'
headroom when their thresholds move apart. These need the cell mended
before the corners count as closed.
