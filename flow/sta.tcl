# Worst slack of the routed sequencer at one corner
foreach name {LNA_SEQ_LIB LNA_SEQ_ODB LNA_SEQ_SPEF LNA_SEQ_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts "error: $name is not a readable file"
    exit 1
  }
}

# Load one corner, the routed design and its parasitics
read_liberty $::env(LNA_SEQ_LIB)
read_db $::env(LNA_SEQ_ODB)
set ::clock_tree_built 1
read_sdc $::env(LNA_SEQ_SDC)
read_spef $::env(LNA_SEQ_SPEF)

# Check that the clk pin feeds the clock gate alone
set clk_loads {}
foreach pin [get_pins -of_objects [get_nets clk]] {
  lappend clk_loads "[get_full_name [get_cells -of_objects $pin]]:[get_property [get_lib_cells -of_objects [get_cells -of_objects $pin]] name]"
}
puts "clk loads: $clk_loads"
if {$clk_loads ne {u_icg.u_lgcp:sg13g2_lgcp_1}} {
  puts "error: clk must drive the clock gate sg13g2_lgcp_1 alone"
  exit 1
}

# Report both checks and every unconstrained endpoint
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -violators
check_setup -verbose

# Report the half-cycle path, from the flag that takes iok at the falling gated edge
# to the count at the next rising one
set fall_flag [get_cells -filter "ref_name =~ sg13g2_dfrbpq*" *iok_fall_q*]
if {[llength $fall_flag] != 1} {
  puts "error: expected one flop iok_fall_q, found [llength $fall_flag]"
  exit 1
}
report_checks -path_delay max -from $fall_flag -rise_to [get_clocks clk] -format full_clock_expanded -fields {slew cap} -digits 3
set half_cycle [find_timing_paths -from $fall_flag -rise_to [get_clocks clk] -path_delay max]
if {[llength $half_cycle] == 0} {
  puts "error: no timed path from iok_fall_q"
  exit 1
}
puts "half_cycle_slack_ns = [format %.4f [get_property [lindex $half_cycle 0] slack]]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
