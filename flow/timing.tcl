read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef

# Stop on a register without a clock, a loop or a clock conflict: its paths would go untimed.
if { ![check_setup -no_clock -loops -generated_clocks -multiple_clock] } {
    puts stderr "timing: check_setup found unclocked registers, loops or clock conflicts"
    exit 1
}
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_ns = [format %.4f [sta::worst_slack -min]]"
