.subckt buffer IN OUT FB VREF IB VDD VSS
xconv IN FB VREF OUT VREF VREF IB VDD VSS ddcc

* wire loads
cwin IN VSS 20f
cwout OUT VSS 40f
.ends buffer
