* linear channel whose instrumentation Z lost its net name
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
ex x_inst VREF INP INN 1
eamp z VREF x_inst VREF 10
rpole z LP 1.59155k
cpole LP VREF 1n
eout OUT VREF LP VREF 1
ri IBIAS VSS 100k
.ends channel
