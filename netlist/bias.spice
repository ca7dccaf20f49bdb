.subckt bias IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS

* reference branch, two units of each device at 10 uA
* the cascode gate sits two diode drops up, so every bottom device sees the same vds as the reference
xmref1 IBIAS IBIAS mirror VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode diode, wide so that IBIAS stays well below VDD at ss_cold
xmref2 IBIAS IBIAS mirror VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; second unit of the cascode diode
xmref3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; mirror diode, near weak inversion for output compliance, 16 um2 for matching
xmref4 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; second unit of the mirror diode

* instrumentation
xmi1 ib_inst_c mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one mirror unit, 5 ua
xmi2 IB_INST IBIAS ib_inst_c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode unit, same vds as the reference

* summing follower
xms1 ib_sum_c mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one mirror unit, 5 ua
xms2 IB_SUM IBIAS ib_sum_c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode unit, same vds as the reference

* band-pass follower
xmb1 ib_bp_c mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one mirror unit, 5 ua
xmb2 IB_BP IBIAS ib_bp_c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode unit, same vds as the reference

* low-pass follower
xml1 ib_lp_c mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one mirror unit, 5 ua
xml2 IB_LP IBIAS ib_lp_c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode unit, same vds as the reference

* buffer
xmf1 ib_buf_c mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one mirror unit, 5 ua
xmf2 IB_BUF IBIAS ib_buf_c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode unit, same vds as the reference

* wire loads
cwibias IBIAS VSS 30f
cwmirror mirror VSS 30f
.ends bias
