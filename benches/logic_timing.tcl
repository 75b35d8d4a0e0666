read_liberty $::env(LIBERTY)
read_verilog $::env(LOGIC_OUT)/txclk_ctrl.v
link_design txclk_ctrl
read_sdc benches/logic.sdc
set_timing_derate -late 1.05

# an unclocked flop or an unconstrained pin would drop out of the slack unseen
sta::redirect_string_begin
check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay -no_output_delay -generated_clocks -loops
set problems [sta::redirect_string_end]
if {$problems ne ""} {
    puts $problems
    error "timing constraints incomplete"
}

# REPORTS
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay max -from [all_registers] -to [all_registers] -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

set slack [worst_slack -max]
if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained setup path"
}
puts [format "setup_slack_ns = %.3f" $slack]
