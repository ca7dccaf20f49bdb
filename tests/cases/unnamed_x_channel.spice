* linear channel whose instrumentation X lost its net name
.subckt channel INP INN VREF IBIAS OUT LP BP VDD VSS
ex x VREF INP INN 1
eamp vf VREF x VREF 10
rpole vf LP 1.59155k
cpole LP VREF 1n
eout OUT VREF LP VREF 1
ri IBIAS VSS 100k
.ends channel
