# ROUTED DESIGN
set results $::env(RESULTS_DIR)
set reports $::env(TIMING_REPORTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CHECKS
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -digits 4 -fields {slew cap} \
    > $reports/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -digits 4 -fields {slew cap} \
    > $reports/hold_$corner.rpt
}

# ANTENNAS
set antenna_nets [check_antennas -report_file $reports/antennas.rpt]
set out [open $reports/antenna_count.rpt w]
puts $out "antenna_nets $antenna_nets"
close $out
