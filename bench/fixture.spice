* bench sources and loads shared by the channel decks

* mid-rail reference with its source impedance
.subckt vref_source VREF VSS
vref mid VSS {vdd/2}
rref mid VREF 100
.ends vref_source

* bias current from the supply
.subckt ibias_source IBIAS VDD
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg
.ends ibias_source

* bridge legs, fed by the deck's own sources at SP and SN
.subckt bridge SP SN INP INN
rp SP INP 500
rn SN INN 500
.ends bridge

* adc input
.subckt adc_load OUT VREF
cadc OUT VREF 2p
radc OUT VREF 20k
.ends adc_load
