# mp_pfd supply grid

# connect every cell's supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails and TopMetal1 straps only. The macro's top feeds the straps, so the block needs no
# ring, and the stock grid's 75.6 um strap pitch does not fit a small core (PDN-0185).
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {14.0} -offset {3.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
