# ------------------------------------------------------------------
# sta.tcl   final timing of pwm_ctrl at one corner
# ------------------------------------------------------------------

set liberty  $::env(STA_LIBERTY)
set database $::env(STA_DATABASE)
set spef     $::env(STA_SPEF)
set sdc      $::env(STA_SDC)

read_liberty $liberty
read_db      $database
read_spef    $spef
read_sdc     $sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Unconstrained ends would leave the worst slack at infinity, so it is
# checked against the period before it is printed.
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e-6} {
        puts "no constrained path: worst slack $slack s"
        exit 1
    }
}
puts [format "worst_setup_ns %.4f" [expr {$setup * 1e9}]]
puts [format "worst_hold_ns %.4f"  [expr {$hold * 1e9}]]
exit 0
