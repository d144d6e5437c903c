# ------------------------------------------------------------------
# timing.tcl  routed slack of tolnar_seq at one corner
# ------------------------------------------------------------------
# Each corner runs in its own process, so no clock latency or Liberty
# of the other corner enters the figures.
set results $::env(TOLNAR_RESULTS)
set liberty $::env(TOLNAR_LIBERTY)
set corner  $::env(TOLNAR_CORNER)

read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $::env(TOLNAR_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# OpenSTA keeps times in seconds. A slack longer than the clock period
# means that no path of that kind was timed.
set endpoints [llength [sta::endpoints]]
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e9}]
set period [expr {[[lindex [all_clocks] 0] period] * 1e9}]
if {$setup > $period || $hold > $period} {
    error "no timed path at $corner: setup $setup ns, hold $hold ns"
}
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr logic_cells
    }
}
puts [format "corner %s: %d cells besides fill" $corner $logic_cells]
puts [format "corner %s: endpoints %d setup_slack_ns %.4f hold_slack_ns %.4f" \
    $corner $endpoints $setup $hold]
