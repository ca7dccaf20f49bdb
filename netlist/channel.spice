.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
xbias IBIAS ib_inst ib_sum ib_bp ib_lp ib_buf VDD VSS bias
xinst INP INN VREF vf x_inst x_inst ib_inst VDD VSS inst_amp
xfilter vf VREF LP BP x_bp x_bp x_sum x_sum x_lp x_lp ib_bp ib_sum ib_lp VDD VSS biquad
xbuffer LP OUT OUT VREF ib_buf VDD VSS buffer

* wire loads
cwvf vf VSS 30f
cwref VREF VSS 100f
cwib1 ib_inst VSS 20f
cwib2 ib_sum VSS 20f
cwib3 ib_bp VSS 20f
cwib4 ib_lp VSS 20f
cwib5 ib_buf VSS 20f
.ends channel
