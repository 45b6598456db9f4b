# Clock nets out of the tree

# CTS stops on a dont-touch clock net with two sinks (ODB-0370), so every net at a
# register clock pin is handed to CTS as one to skip (CTS-0042).
set clock_nets {}
foreach net [get_nets -of_objects [all_registers -clock_pins]] {
  lappend clock_nets [get_full_name $net]
}
puts "pre_cts: CTS skips $clock_nets"
set_cts_config -skip_nets $clock_nets
