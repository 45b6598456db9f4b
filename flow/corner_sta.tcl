# Timing of the routed PFD at one corner

set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set work $::env(STA_WORK)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# The RCX rules hold only the nominal model. The slow corner takes 11 % more R and C and
# the fast corner 11 % less, the spread that sign-off uses for this kit.
array set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
array set rc_factor {slow 1.11 fast 0.89}
if { ![info exists liberty($corner)] } {
  error "unknown corner '$corner' (slow or fast)"
}

# load the routed design
read_liberty $platform/lib/$liberty($corner)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# extract and scale the parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_factor($corner) -cc_factor $rc_factor($corner) \
  -gndc_factor $rc_factor($corner)
write_spef $work/mp_pfd_$corner.spef
read_spef $work/mp_pfd_$corner.spef

# check that every driver is annotated
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if { ![regexp {Found 0 unannotated drivers.*Found 0 partially unannotated drivers} $annotation] } {
  error "the SPEF leaves drivers unannotated"
}

# report the worst paths
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -fields {cap slew}
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -fields {cap slew}

proc checked_slack { kind } {
  set slack [sta::worst_slack -$kind]
  if { abs($slack) > 1e3 } {
    error "no $kind path was timed"
  }
  return $slack
}

# Clock edge to the rising output through Q of the flip-flop, the start of a pulse.
proc pulse_start_ps { flop output } {
  set path_ends [find_timing_paths -from [get_pins $flop/CLK] -rise_through [get_pins $flop/Q] \
    -rise_to [get_ports $output] -path_delay max]
  if { [llength $path_ends] != 1 } {
    error "no path from $flop/CLK through Q to a rising $output"
  }
  set points [get_property [lindex $path_ends 0] points]
  return [expr { 1e3 * [get_property [lindex $points end] arrival] }]
}

# print the figures
set up_ps [pulse_start_ps flop_up UP]
set dn_ps [pulse_start_ps flop_dn DN]
puts [format "setup_slack_%s_ns = %.4f" $corner [checked_slack max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [checked_slack min]]
puts [format "ref_to_up_%s_ps = %.2f" $corner $up_ps]
puts [format "fb_to_dn_%s_ps = %.2f" $corner $dn_ps]
puts [format "ref_fb_mismatch_%s_ps = %.2f" $corner [expr { $up_ps - $dn_ps }]]
