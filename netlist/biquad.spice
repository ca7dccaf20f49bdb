.subckt biquad IN VREF LP BP X_BP FB_BP X_SUM FB_SUM X_LP FB_LP IB_BP IB_SUM IB_LP VDD VSS

* three unity followers
xbp IN FB_BP VREF X_BP VREF BP IB_BP VDD VSS ddcc
xsum LP FB_SUM VREF X_SUM VREF VREF IB_SUM VDD VSS ddcc
xlp BP FB_LP VREF X_LP VREF LP IB_LP VDD VSS ddcc

* R1 and R2 from 18.76 kohm units
xr1 X_BP X_SUM VSS sky130_fd_pr__res_high_po w=1.41 l=80.26  ; R1, carries (vf - lp)/R1 between the followers
xr1d BP VREF VSS sky130_fd_pr__res_high_po w=1.41 l=80.26  ; damping R1 at BP, same unit so that Q rests on a ratio
xr2a X_LP r2 VSS sky130_fd_pr__res_high_po w=1.41 l=80.26  ; R2, two R1 units for Q = 0.707
xr2b r2 VREF VSS sky130_fd_pr__res_high_po w=1.41 l=80.26

* C1 at BP, ten 6 pF MIM units, bottom plates to VREF
xc1_1 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_2 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_3 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_4 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_5 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_6 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_7 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_8 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_9 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc1_10 BP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7

* C2 at LP, ten 6 pF MIM units, bottom plates to VREF
xc2_1 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_2 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_3 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_4 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_5 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_6 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_7 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_8 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_9 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7
xc2_10 LP VREF sky130_fd_pr__cap_mim_m3_1 w=50 l=59.7

* wire loads
cwin IN VSS 20f
cwbp BP VSS 30f
cwlp LP VSS 30f
cwxbp X_BP VSS 15f
cwxsum X_SUM VSS 15f
cwxlp X_LP VSS 15f
cwref VREF VSS 60f

* bottom plates of C1 and C2, metal3 over substrate, which the kit's model leaves out
cbot1 VREF VSS 0.7p
cbot2 VREF VSS 0.7p
.ends biquad
