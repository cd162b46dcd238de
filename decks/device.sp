* jiwear device deck {{model}} W {{width_nm}} nm L {{length_nm}} nm at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* source and bulk on the rail of the device type
VS s 0 DC {{rail}}
VB b 0 DC {{rail}}
VD d 0 DC {{rail}}
VG g 0 DC {{rail}}

* one-transistor subcircuit with the gate-series source of the shifted-netlist writer
XDUT d g s b {{subcircuit}}

.control
set num_threads=1
set filetype=binary
foreach shift {{shifts}}
  alter @v.xdut.{{series_source}}[dc] = $shift
  foreach drain {{drains}}
    alter VD dc = $drain
    dc VG {{gate_start}} {{gate_stop}} {{gate_step}}
    * read_raw wants its scale named time, so the gate bias is copied into one
    let time = v(g)
    settype time time
    setscale time
    write sweep_{$shift}_{$drain}.raw time v(g) v(xdut.{{inner_gate}}) v(d) i(vd)
  end
end
quit
.endc
.end
