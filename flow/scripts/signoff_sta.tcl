# The routed block timed at one corner (env ZR_CORNER) with that corner's own parasitics and
# derates, as flow/corners.tcl (generated from flow/constraints.toml) pairs them: the kit's and
# the library's Liberty of the corner, OpenRCX with the platform's rules scaled by the corner's
# resistance and capacitance factors, the early and late derates. Run by zeroripple.block.
# env: ODB (6_final.odb), ZR_FLOW, ZR_ROOT, PLATFORM_DIR, ZR_CORNER, ZR_SPEF (where to write it)
source $::env(ZR_FLOW)/corners.tcl
set corner $::env(ZR_CORNER)
if {![dict exists $zr_corners $corner]} {
  puts "zeroripple: corner $corner is not in flow/corners.tcl"
  exit 1
}
set c [dict get $zr_corners $corner]

read_db $::env(ODB)
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $c kit_liberty]
read_liberty $::env(ZR_ROOT)/lib/[dict get $c liberty]
read_sdc $::env(ZR_FLOW)/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early [dict get $c derate_early]
set_timing_derate -late [dict get $c derate_late]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/[dict get $c rc_rules]
set rf [dict get $c res_factor]
set cf [dict get $c cap_factor]
adjust_rc -res_factor $rf -cc_factor $cf -gndc_factor $cf
write_spef $::env(ZR_SPEF)
read_spef $::env(ZR_SPEF)

puts "zeroripple signoff corner: $corner res_factor $rf cap_factor $cf derate [dict get $c derate_early] [dict get $c derate_late]"
puts "zeroripple setup wns: [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "zeroripple hold wns: [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "zeroripple max slew violations: [sta::max_slew_violation_count]"
puts "zeroripple max capacitance violations: [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_check_types -max_slew -max_capacitance -violators
