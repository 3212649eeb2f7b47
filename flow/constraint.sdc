# zr_block: generated from flow/constraints.toml by `make views` (zeroripple.constraints):
# edit the spec, not this file. The CML nets are dont_touch (scripts/cml_dont_touch.tcl) and
# carry their own timing arcs from lib/zeroripple_*.lib; the per-corner derates and RC are in
# flow/corners.tcl (the block's sign-off at every corner, zeroripple.block).
current_design zr_block
set clk_period 5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_delay 0.5 -clock clk [get_ports {d_in rst_n}]
set_output_delay 0.5 -clock clk [get_ports {q_out z_out}]
set_input_transition 0.1 [get_ports {d_in rst_n}]
set_load 0.01 [get_ports {q_out z_out}]
# analog reference-current pins: no timing
set_input_delay 0 -clock clk [get_ports {cml_iref cml_iref_r}]
set_false_path -from [get_ports {cml_iref cml_iref_r}]
