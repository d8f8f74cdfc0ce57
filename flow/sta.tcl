# Routed trim register at one corner

# load one corner's Liberty and the routed design
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design bulref_trim
read_spef $::env(STA_SPEF)

# read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# list what the constraints leave out
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# report the worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_checks -from [get_ports rst_n] -path_delay max -digits 3
report_check_types -max_slew -max_capacitance -violators

# print the figures
set setup [worst_slack -max]
set hold [worst_slack -min]
puts "sta: setup_ns = [format %.4f $setup]"
puts "sta: hold_ns = [format %.4f $hold]"
