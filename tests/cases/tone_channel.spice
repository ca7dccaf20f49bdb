* channel output made of a dc offset, a 300 mV tone at 1 kHz and a 100 mV tone at 2 kHz
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
vdc OUT a 50m
v1k a b sin(0 300m 1k 0 0 37)
v2k b VREF sin(0 100m 2k)
ri IBIAS VSS 100k
.ends channel
