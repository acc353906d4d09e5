# Routed trim search at the slow and fast corners
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set results $::env(BUCS_RESULTS)

# Read the layout, both corners and the extracted wires
read_db [file join $results 6_final.odb]
define_corners slow fast
read_liberty -corner slow [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]
read_sdc $::env(BUCS_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]

# Report the worst of both corners
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
