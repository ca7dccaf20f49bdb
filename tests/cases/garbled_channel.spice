* channel that lost its BP port
.subckt channel INP INN VREF IBIAS OUT LP VDD VSS
eout OUT VREF INP INN 10
ri IBIAS VSS 100k
.ends channel
