ICGx2 enabled (ENA high, SE low) with a periodic plain ramp on CLK, for the whole-cycle energy check
* $MODELS, $TEMP, $VDD, $LOAD and $CLOCK are filled in, and $NETLIST is replaced by the kit's
* subcircuits, before the deck is loaded
.include "$MODELS"
.temp $TEMP
.options reltol=1e-4 abstol=1e-11 method=gear

$NETLIST

vvdd vdd 0 $VDD
vvss vss 0 0
vena ena 0 $VDD
vse se 0 0
vclk clk 0 pwl($CLOCK)
xdut vss vdd ena se clk gclk ICGx2_ASAP7_75t_R
cload gclk 0 $LOAD
.end
