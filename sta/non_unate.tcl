# Delay calculation of every timing group between two pins
# Set by the caller: liberty, verilog, top, inputs, instance, related, output, slew, load (library units)

# Read the design with the transition on every input
set input $inputs
source [file join [file dirname [info script]] read_design.tcl]

# Report each timing group of the pin pair
report_dcalc -from $instance/$related -to $instance/$output -digits 6
