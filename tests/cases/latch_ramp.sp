DHLx1 held transparent with a plain ramp on D, for the energy check against the bench
* $MODELS, $TEMP, $VDD, $LOAD and $RAMP are filled in, and $NETLIST is replaced by the kit's
* subcircuits, before the deck is loaded
.include "$MODELS"
.temp $TEMP
.options reltol=1e-4 abstol=1e-11 method=gear

$NETLIST

vvdd vdd 0 $VDD
vvss vss 0 0
vclk clk 0 $VDD
vd d 0 pwl($RAMP)
xdut vss vdd clk d q DHLx1_ASAP7_75t_R
cload q 0 $LOAD
.end
