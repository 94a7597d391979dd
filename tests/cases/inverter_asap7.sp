ASAP7 inverter with a rising input
* $MODELS is the model file and $LOAD the output capacitance, both filled in before the deck is loaded
.include $MODELS
.options klu
.temp 25

VDD vdd 0 0.7
VIN in 0 pwl(0 0 100p 0 120p 0.7)
NP out in vdd vdd pmos_rvt l=20n nfin=3
NN out in 0 0 nmos_rvt l=20n nfin=3
CL out 0 $LOAD

.end
