ASAP7 nmos_rvt at one DC bias for its gate-to-source capacitance
* $MODELS is the model file and $TEMP the temperature, both filled in before the deck is loaded
.include $MODELS
.temp $TEMP

VD d 0 0.7
VG g 0 0.7
N1 d g 0 0 nmos_rvt l=2e-08 nfin=3

.end
