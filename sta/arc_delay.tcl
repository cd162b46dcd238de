# Delay calculation of one cell arc at one slew and load
# Set by the caller: liberty, verilog, top, instance, related, output, slew, load (library units)
set input $related
source [file join [file dirname [info script]] read_design.tcl]
report_dcalc -from $instance/$related -to $instance/$output -digits 6
