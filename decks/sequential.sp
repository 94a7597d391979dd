* crossrun {{group}} {{cell}} {{config}}
.include "{{models}}"
.temp {{temperature}}
.options reltol={{reltol}} abstol={{abstol}} method={{method}}

{{netlist}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{instance}}
{{sources}}
cload {{output}} 0 {{load}}
.end
