# ----------------------------------------------------------------------------
# timing.tcl -- routed controller timed at one Liberty corner
# ----------------------------------------------------------------------------
set results $::env(TIMING_RESULTS)

# ---------------------------------------------------------------- design
# One corner a session. With both Liberty views loaded, OpenSTA can mix the
# corners' clock latencies.
read_liberty $::env(TIMING_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER)"
report_parasitic_annotation

# ---------------------------------------------------------------- slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# ---------------------------------------------------------------- electrical
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "setup violation count [sta::endpoint_violation_count max]"
puts "hold violation count [sta::endpoint_violation_count min]"

# ---------------------------------------------------------------- worst paths
report_checks -path_delay max -group_path_count 40 -endpoint_path_count 1 -format full -digits 4
report_checks -path_delay min -group_path_count 5  -endpoint_path_count 1 -format full -digits 4

# The falling-edge TDC sample starts the worst paths and would hide the rest
# of the full-cycle logic, which is listed again without it.
set full_cycle [concat [all_inputs] [all_registers -rise_clock clk_ref] [all_registers -clock clk_fb]]
report_checks -path_delay max -from $full_cycle -group_path_count 40 -endpoint_path_count 1 -format full -digits 4
