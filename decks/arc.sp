* jiwear arc deck {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
{{supplies}}

* inputs and loads, each set for every run by alter
{{inputs}}
{{loads}}

XDUT {{ports}} {{cell}}

.control
set num_threads=1
set filetype=binary
{{runs}}
rusage traniter
quit
.endc
.end
