Distortion under mismatch: multi-tanh doublet
=============================================

Each input pair was split into a multi-tanh doublet with replica steering,
which widens its linear range. The worst of the ten thd_mismatch samples
(tt, 1.62 V) read -55.7 dB against -60 dB, while the channel offset rose
to 4.9 mV sigma against the 3 mV row and the CMRR row failed. Not kept.
Schematic cell, thd and offset benches. Design notes, Degenerated input
pairs lost constant gm.
