* crossrun {{group}} {{cell}}
.include "{{models}}"
.temp {{temperature}}
.options reltol={{reltol}} abstol={{abstol}} method={{method}}

{{netlist}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{instance}}
{{sources}}
cload {{output}} 0 {{load}}

* initial conditions of every net the cell drives, set by alterparam before a restart
{{held}}
.end
