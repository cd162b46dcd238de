# POCV path of a chain of one cell arc, at the late quantile and at the mean
# Set by the caller: liberty, verilog, top, input, output, slew, load (library units), edge (rise or fall)
source [file join [file dirname [info script]] read_design.tcl]

# A virtual clock with no input or output delay makes the chain a constrained path whose arrival is the chain's own,
# so that an endpoint that lost its constraint shows as unconstrained in the report.
create_clock -name chain_clock -period 1000
set_input_delay 0 -clock chain_clock [get_ports $input]
set_output_delay 0 -clock chain_clock [get_ports $output]

# the same path twice: its late arrival, then its mean
foreach quantile {3 0} {
  sta::set_pocv_quantile $quantile
  puts "pocv quantile $quantile"
  report_checks -path_delay max -fields {slew cap input_pins} -digits 7 -${edge}_from [get_ports $input] \
    -to [get_ports $output]
}
