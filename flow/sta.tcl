# Timing of the routed kedge_ctrl at one Liberty corner (flow/run.sh runs it once for each):
# the corner's Liberty alone, the SPEF that the flow extracted from the routed block (its own
# RC rules, one set for both corners), propagated clocks, 5% derate early and late on cells and
# nets, then the worst slack of the max checks (setup, recovery) and of the min checks (hold,
# removal). Prints "sta: setup = S", "sta: hold = H" (ns) and "sta: electrical = N" (slew,
# capacitance and fanout violators of Liberty's and the SDC's limits).
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libs [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db $::env(ODB)
read_liberty [dict get $libs $::env(CORNER)]
read_sdc $::env(KEDGE_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPEF)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: setup = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta: hold = [sta::format_time [sta::worst_slack_cmd min] 4]"
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]
puts "sta: electrical = $electrical"
