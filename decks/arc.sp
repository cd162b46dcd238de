* jiwear arc deck {{cell}} {{related}} to {{output}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

.param ramp=10p load=1f settle=1n start={{start}}

* supplies
{{supplies}}

* side inputs at their sensitising levels
{{side_inputs}}

* related pin: a straight ramp up, then down
V{{related}} {{related}} 0 PWL(0 0 {start} 0 {start+ramp} {{vdd}} {start+ramp+settle} {{vdd}} {start+2*ramp+settle} 0)

C{{output}} {{output}} 0 {load}

XDUT {{ports}} {{cell}}

.control
set num_threads=1
set filetype=binary
{{points}}
quit
.endc
.end
