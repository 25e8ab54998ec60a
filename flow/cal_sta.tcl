foreach name {CAL_RESULTS CAL_LIB CAL_CORNER CAL_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cal_sta: $name is not set"
        exit 1
    }
}
set results $::env(CAL_RESULTS)

read_liberty $::env(CAL_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# An unconstrained design reports an infinite slack, which must never read as a pass.
set corner $::env(CAL_CORNER)
foreach {figure min_max} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "cal_sta: no constrained $min_max path at the $corner corner ($slack)"
        exit 1
    }
    puts [format "%s_%s = %.4f" $corner $figure $slack]
}

if {$corner eq "slow"} {
    set antenna [check_antennas -report_file $::env(CAL_REPORTS)/antenna.log]
    puts "antenna_violations = $antenna"
}
