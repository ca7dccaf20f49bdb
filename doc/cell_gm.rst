Conveyor input gm over common mode
==================================

The table gives the total transconductance of the cell's Y1/Y2 pair and the
pair ratio k against input common mode at ss_cold (ss, 1.62 V, -40 C), the
corner at which a complementary pair is most likely to show a dead zone.
The figures come from the gm_cm bench in ``signoff run
signoff/channel.toml`` on the schematic, from the same run as the results
table of the README. Total gm stays between 61.4 and 69.1 uS from 0.1 V to
1.52 V, so there is no dead zone. It peaks at mid-rail, where both halves
conduct, and its lowest value, at the P-only end, is 11.1 % below the
mid-rail value. The same bench on the extracted cell alone, in
``signoff run signoff/ddcc.toml``, moves by at most 11.2 % at ss_cold.

=========  =======  =======
vcm (V)    gm (uS)  k
=========  =======  =======
0.100      61.37    0.9990
0.189      61.37    0.9974
0.278      61.40    0.9966
0.366      61.46    0.9965
0.455      61.55    0.9969
0.544      61.67    0.9977
0.632      62.06    0.9987
0.721      64.27    0.9998
0.810      69.05    1.0010
0.899      68.78    1.0025
0.988      65.39    1.0023
1.076      64.61    0.9999
1.165      64.55    0.9993
1.254      64.55    0.9996
1.343      64.55    1.0000
1.431      64.56    1.0005
1.520      64.57    1.0012
=========  =======  =======
