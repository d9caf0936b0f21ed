# Slack and electrical checks of the routed almond_cal at the slow and fast corners.
# Run by run_flow.py in openroad, with the paths in the environment.
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(ALMOND_ODB)
read_spef -corner slow $::env(ALMOND_SPEF)
read_spef -corner fast $::env(ALMOND_SPEF)

set ::clock_tree_built 1
source $::env(ALMOND_SDC)

# Checks
check_setup -verbose > $::env(ALMOND_REPORTS)/check_setup.rpt
report_checks -path_delay max -scenes slow -format full_clock_expanded > $::env(ALMOND_REPORTS)/setup_slow.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded > $::env(ALMOND_REPORTS)/hold_fast.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(ALMOND_REPORTS)/electrical.rpt

foreach corner {slow fast} {
    puts "almond setup $corner [sta::worst_slack -scene $corner -max]"
    puts "almond hold $corner [sta::worst_slack -scene $corner -min]"
}
puts "almond max_slew [sta::max_slew_violation_count]"
puts "almond max_capacitance [sta::max_capacitance_violation_count]"
puts "almond max_fanout [sta::max_fanout_violation_count]"

# Layout checks on the final database, fill cells included
drt::check_drc -output_file $::env(ALMOND_REPORTS)/final_drc.rpt
puts "almond antenna_nets [check_antennas -report_file $::env(ALMOND_REPORTS)/final_antennas.rpt]"
