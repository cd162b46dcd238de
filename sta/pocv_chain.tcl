# POCV path of a chain of one cell arc, at the late quantile and at the mean
# Set by the caller: liberty, verilog, top, input, output, slew, load (library units), edge (rise or fall)
source [file join [file dirname [info script]] read_design.tcl]

# the same path twice: its late arrival, then its mean
foreach quantile {3 0} {
  sta::set_pocv_quantile $quantile
  puts "pocv quantile $quantile"
  report_checks -unconstrained -fields {slew cap input_pins} -digits 7 -${edge}_from [get_ports $input] \
    -to [get_ports $output]
}
