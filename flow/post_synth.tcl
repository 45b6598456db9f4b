# Keep the netlist

# Collect the signal nets before the supply nets exist, because pdngen stops on a
# dont-touch VDD or VSS (ODB-0376).
set signal_nets [get_nets *]

# Connect the supplies first, because global_connect skips dont-touch instances (ODB-0383).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# mark every cell and signal net
set_dont_touch [get_cells *]
set_dont_touch $signal_nets
puts "post_synth: dont-touch on [llength [get_cells *]] cells and [llength $signal_nets] nets"
