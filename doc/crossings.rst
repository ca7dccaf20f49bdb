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
commit d01c4e5 (output devices of less gate charge, short Z pass
devices, the folding-node replica, R_X and R_Z of 3 and 30 kohm). No run used mismatch. Failures are
kept as they were printed.

===========================  ================  ==================  ==================  ========================================
bench and figure             ss, -40 C,        ff, 85 C, 1.62 V,   ss, 85 C, 1.62 V,   limit
                             1.62 V, low R C   high R C            high R C
===========================  ================  ==================  ==================  ========================================
gain (V/V)                   10.021            9.939                                   9.8 to 10.2
filter Q                     0.702             0.708                                   0.672 to 0.742
filter f0 (kHz)              136.1             75.1
start-up (us)                7.3               3.9                                     at most 100
pm inst / sum / bp / lp      77.2 / 66.7 /     79.9 / 66.6 /                           at least 45
(deg)                        61.7 / 59.1       72.2 / 66.5
pm buffer (deg)              50.1              60.2                                    at least 45
pm_vref (deg)                92.7              92.3                                    at least 45
ugf bp / sum / lp (MHz)      3.00 / 3.14 /     2.08 / 2.21 /                           at least 10 (missed at every corner)
                             3.76              2.57
gm_spread (%)                11.0              14.3                                    at most 15
k_spread (%)                 0.31              1.91                                    at most 2
k_mid (%)                    0.13              0.39                                    at most 0.5
thd, 10 kHz (dB)                                                   **-58.9**           at most -60 (sign-off run: missed at ff_hot)
thd, 50 kHz (dB)                                                   **-52.9**           at most -60 (missed at every corner)
===========================  ================  ==================  ==================  ========================================

==========  =============  ==============  ==============  ================
corner      gm_spread (%)  k_spread (%)    k_mid (%)       gain flatness (%)
==========  =============  ==============  ==============  ================
sf, -40 C   12.3           0.48            0.42            0.50
sf, 85 C    8.5            1.40            0.45            1.29
fs, -40 C   **15.4**       **3.29**        0.04            3.29
fs, 85 C    **29.2**       **6.39**        **1.18**        **6.21**
==========  =============  ==============  ==============  ================

The buffer keeps 50.1 deg at ss, -40 C with low R and C (47.1 deg on the
cell of fb05c09, 44.6 deg before that), and k at ff, 85 C, 1.62 V with
high R and C stays inside its 2 %. The fs corners miss and are listed in
signoff/pending. With slow nfets and fast pfets at 85 C the fast pfets'
gate-source drop is only about 0.11 V, so pair one's pfets at 0.1 V
common mode and the degenerated bottom mirror below them cannot both
stay in saturation. The folding-node replica moved the gm spread there
from 50.8 % to 29.2 % and gain flatness from 14.1 % to 6.2 %, and no
folding-node level meets the rows (design notes, Folding nodes at skewed
process). At -40 C k follows pair one's gm per unit current at low Vsd,
and the gm spread sits 0.4 % over its limit while gain flatness is met.
The THD at ss, 85 C with high R and C is that of the thd row, which is
open: there X alone reads -72.8 dB and vf -62.7 dB, and LP sits 4.0 dB
above vf, so the filter's followers give the largest share at that
crossing (3.2 dB at ff_hot in the sign-off run).
