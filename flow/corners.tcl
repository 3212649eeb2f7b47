# generated from flow/constraints.toml by `make views` (zeroripple.constraints): edit the spec.
# Read by flow/scripts/signoff_sta.tcl: the block timed at every corner with its own RC.
set zr_corners [dict create]
dict set zr_corners typ [dict create kit_liberty sg13g2_stdcell_typ_1p20V_25C.lib liberty zeroripple_typ_1p20V_25C.lib rc_rules rcx_patterns.rules rc_variant {} res_factor 1.0000 cap_factor 1.0000 derate_early 0.90 derate_late 1.10]
dict set zr_corners slow [dict create kit_liberty sg13g2_stdcell_slow_1p08V_125C.lib liberty zeroripple_slow_1p08V_125C.lib rc_rules rcx_patterns.rules rc_variant {hrhc} res_factor 1.1705 cap_factor 1.0966 derate_early 0.90 derate_late 1.10]
dict set zr_corners fast [dict create kit_liberty sg13g2_stdcell_fast_1p32V_m40C.lib liberty zeroripple_fast_1p32V_m40C.lib rc_rules rcx_patterns.rules rc_variant {lrlc} res_factor 0.8295 cap_factor 0.9032 derate_early 0.90 derate_late 1.10]
