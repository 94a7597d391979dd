* crossrun devices of the output stage
.include "{{models}}"
.temp {{temperature}}
.options reltol={{reltol}} abstol={{abstol}}

{{devices}}
.end
