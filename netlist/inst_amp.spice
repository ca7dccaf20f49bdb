.subckt inst_amp INP INN VREF OUT X XF IB VDD VSS
xconv INP INN VREF X XF OUT IB VDD VSS ddcc

* gain resistors, eleven equal units in one common-centroid array
xrx X VREF VSS sky130_fd_pr__res_high_po w=5.73 l=51.075  ; R_X, one 3 kohm unit, 5.73 um wide for 0.12 % unit matching, 20 ua at full swing
xrz1 OUT rz1 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075  ; R_Z, ten units in series
xrz2 rz1 rz2 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz3 rz2 rz3 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz4 rz3 rz4 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz5 rz4 rz5 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz6 rz5 rz6 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz7 rz6 rz7 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz8 rz7 rz8 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz9 rz8 rz9 VSS sky130_fd_pr__res_high_po w=5.73 l=51.075
xrz10 rz9 VREF VSS sky130_fd_pr__res_high_po w=5.73 l=51.075

* wire loads
cwx X VSS 15f
cwxf XF VSS 10f
cwout OUT VSS 25f
cwref VREF VSS 30f
.ends inst_amp
