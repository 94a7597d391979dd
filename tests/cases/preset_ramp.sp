DFFASRHQNx1 preset by a plain ramp on RESETN, for the energy check against the bench
* $MODELS, $TEMP, $VDD, $LOAD, $CLOCK, $DATA and $RAMP are filled in, and $NETLIST is replaced by
* the kit's subcircuits, before the deck is loaded
.include "$MODELS"
.temp $TEMP
.options reltol=1e-4 abstol=1e-11 method=gear

$NETLIST

vvdd vdd 0 $VDD
vvss vss 0 0
vclk clk 0 pwl($CLOCK)
vd d 0 pwl($DATA)
vresetn resetn 0 pwl($RAMP)
vsetn setn 0 $VDD
xdut vss vdd clk d resetn setn qn DFFASRHQNx1_ASAP7_75t_R
cload qn 0 $LOAD
.end
