Conveyor input gm over common mode
==================================

The table gives the total transconductance of the cell's Y1/Y2 pair and the
pair ratio k against input common mode at ss_cold (ss, 1.62 V, -40 C), the
corner at which a complementary pair is most likely to show a dead zone.
The figures come from the gm_cm bench in ``signoff run
signoff/channel.toml`` on the schematic, from the same run as the results
table of the README. Total gm stays between 58.6 and 65.3 uS from 0.1 V to
1.52 V, so there is no dead zone. It peaks at mid-rail, where both halves
conduct, and its lowest value, at the P-only end, is 10.2 % below the
mid-rail value.

=========  =======  =======
vcm (V)    gm (uS)  k
=========  =======  =======
0.100      58.70    1.0081
0.189      58.65    1.0058
0.278      58.63    1.0042
0.366      58.64    1.0032
0.455      58.66    1.0026
0.544      58.71    1.0022
0.633      58.98    1.0019
0.721      60.89    1.0015
0.810      65.31    1.0010
0.899      64.92    0.9999
0.988      62.01    0.9959
1.076      61.34    0.9927
1.165      61.28    0.9924
1.254      61.27    0.9925
1.343      61.27    0.9928
1.431      61.27    0.9931
1.520      61.27    0.9936
=========  =======  =======
