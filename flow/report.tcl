# Leesteer logic timing after routing

set results $::env(LEESTEER_RESULTS)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Load both corners and the routed block
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/5_route.odb
read_sdc $::env(LEESTEER_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $results/5_route.spef
read_spef $results/5_route.spef
report_parasitic_annotation -report_unannotated

# Check that every endpoint is constrained
check_setup -verbose -unconstrained_endpoints -no_clock -loops

# Report the worst paths and slacks of each corner
set figures {}
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts "corner $corner: setup slack $setup ns, hold slack $hold ns"
  if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    error "corner $corner has no timed path"
  }
  lappend figures $corner [expr {min($setup, $hold)}]
}

# Write the figures for the script
set out [open $results/slack.txt w]
foreach {corner slack} $figures {
  puts $out [format "slack_%s_ns = %.4f" $corner $slack]
}
close $out
