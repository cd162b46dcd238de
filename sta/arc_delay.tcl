# Delay calculation of one cell arc at one slew and load
# Set by the caller: liberty, verilog, top, instance, related, output, slew, load (library units)
sta::set_pocv_mode normal
read_liberty $liberty
read_verilog $verilog
link_design $top
set_input_transition $slew [get_ports $related]
set_load $load [get_ports $output]
report_dcalc -from $instance/$related -to $instance/$output -digits 6
