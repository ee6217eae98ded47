# usage: openroad -exit flow/timing.tcl, with CORNER, LIBERTY, RESULTS and SDC set
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "timing $::env(CORNER) setup [format %.4f [sta::worst_slack -max]] hold [format %.4f [sta::worst_slack -min]]"
