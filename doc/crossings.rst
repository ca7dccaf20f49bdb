Crossing runs
=============

Each block's shortest bench was run once outside CI, with the commands of
``make crossings``, at the crossings of the specification's ranges that
the sign-off corners do not reach. The corners are those of
bench/crossings.toml: ss at -40 C and 1.62 V with low R and C, ff at 85 C
and 1.62 V with high R and C, ss at 85 C and 1.62 V with high R and C for
the distortion bench, and the skewed processes at 1.62 V at both ends of
the temperature range for the cell's gm_cm bench and the channel's
flatness bench. In the kit's corners sf has fast nfets with slow pfets
and fs slow nfets with fast pfets. Every figure is from the extracted
conveyor in every instance, with the bias block's schematic, run at
commit fb05c09 (folding-node replica, output stage for distortion at
1.62 V, R_X and R_Z of 3 and 30 kohm). No run used mismatch. Failures are
kept as they were printed.

===========================  ================  ==================  ==================  ========================================
bench and figure             ss, -40 C,        ff, 85 C, 1.62 V,   ss, 85 C, 1.62 V,   limit
                             1.62 V, low R C   high R C            high R C
===========================  ================  ==================  ==================  ========================================
gain (V/V)                   10.017            9.965                                   9.8 to 10.2
filter Q                     0.708             0.711                                   0.672 to 0.742
filter f0 (kHz)              135.6             74.6
start-up (us)                8.7               8.2                                     at most 100
pm inst / sum / bp / lp      80.9 / 66.5 /     83.3 / 66.4 /                           at least 45
(deg)                        65.3 / 61.4       72.2 / 66.2
pm buffer (deg)              47.1              57.2                                    at least 45
pm_vref (deg)                92.5              92.2                                    at least 45
ugf bp / sum / lp (MHz)      3.19 / 3.33 /     2.25 / 2.33 /                           at least 10 (missed at every corner)
                             4.06              2.86
gm_spread (%)                11.0              14.3                                    at most 15
k_spread (%)                 0.31              1.90                                    at most 2
k_mid (%)                    0.13              0.37                                    at most 0.5
thd, 10 kHz (dB)                                                   **-53.2**           at most -60 (missed at every corner)
thd, 50 kHz (dB)                                                   **-52.7**           at most -60 (missed at every corner)
===========================  ================  ==================  ==================  ========================================

==========  =============  ==============  ==============  ================
corner      gm_spread (%)  k_spread (%)    k_mid (%)       gain flatness (%)
==========  =============  ==============  ==============  ================
sf, -40 C   12.3           0.48            0.42            0.49
sf, 85 C    8.5            1.37            0.41            1.26
fs, -40 C   **15.4**       **3.29**        0.04            3.29
fs, 85 C    **29.2**       **6.36**        **1.12**        **6.19**
==========  =============  ==============  ==============  ================

The buffer, which kept 44.6 deg at ss, -40 C with low R and C on the
previous cell, keeps 47.1 deg, and k at ff, 85 C, 1.62 V with high R and
C is inside its 2 % (it read 2.006 % before). The fs corners miss and are
listed in signoff/pending. With slow nfets and fast pfets at 85 C the fast
pfets' gate-source drop is only about 0.11 V, so pair one's pfets at
0.1 V common mode and the degenerated bottom mirror below them cannot
both stay in saturation. The folding-node replica moved the gm spread
there from 50.8 % to 29.2 % and gain flatness from 14.1 % to 6.2 %, and
no folding-node level meets the rows (design notes, Folding nodes at
skewed process). At -40 C k follows pair one's gm per unit current at low
Vsd, and the gm spread sits 0.4 % over its limit while gain flatness is
met. The THD at ss, 85 C is that of the thd row, which is open at every
corner.
