# Library and netlist with POCV, an input transition and an output load
# Set by the caller: liberty, verilog, top, input, output, slew, load (library units)
sta::set_pocv_mode normal
read_liberty $liberty
read_verilog $verilog
link_design $top
set_input_transition $slew [get_ports $input]
set_load $load [get_ports $output]
