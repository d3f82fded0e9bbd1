# SIGN-OFF TIMING OF ONE CORNER
# Each corner is loaded on its own, because several corners in one session
# mix their clock latencies.
set corner $env(FLOW_CORNER)
set results $env(FLOW_RESULTS)
puts "corner $corner"

read_liberty $env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source [file dirname [info script]]/chathresh_dec.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST PATHS
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
