// zr_block: every row slice of the library once or more, beside the kit's own cells, placed and
// routed by OpenROAD-flow-scripts on the kit's CoreSite rows (flow/config.mk; `make block`).
// Written by `make views` from the library's records (zeroripple.block.verilog): edit those.
// CML nets are named cml_* (each rail of a pair its own net), so that one pattern marks them
// dont_touch. VDD/VSS are joined by the flow (global_connect). Every slice is (* keep *):
// synthesis would drop those without an output (tap, decap, filler, the termination).
module zr_block (clk, d_in, rst_n, cml_iref, cml_iref_r, q_out, z_out);
  input  clk, d_in, rst_n;
  input  cml_iref, cml_iref_r;      // analog reference currents (pins only)
  output q_out, z_out;

  wire q0, z_cmos, z_buf;
  wire cml_cmos2cml_p, cml_cmos2cml_n, cml_ck_p, cml_ck_n, cml_buf_ls1_p, cml_buf_ls1_n, cml_buf_ls2_p, cml_buf_ls2_n;
  wire cml_buf_x1_p, cml_buf_x1_n, cml_buf_x2_p, cml_buf_x2_n, cml_buf_x4_p, cml_buf_x4_n, cml_and2_p, cml_and2_n;
  wire cml_xor2_p, cml_xor2_n, cml_sel2_p, cml_sel2_n, cml_latch_p, cml_latch_n, cml_dff_p, cml_dff_n;
  wire cml_sf_p, cml_sf_n, cml_sf_cp_p, cml_sf_cp_n;
  wire cml_vbias, cml_vbias_bias_replica;

  sg13g2_dfrbp_1 k_ff0 (.CLK(clk), .RESET_B(rst_n), .D(d_in), .Q(q0), .Q_N());
  (* keep *) cmos2cml         u_cmos2cml (.A(q0), .Z_P(cml_cmos2cml_p), .Z_N(cml_cmos2cml_n), .VBIAS(cml_vbias));
  (* keep *) cmos2cml         u_cmos2cml_ck (.A(clk), .Z_P(cml_ck_p), .Z_N(cml_ck_n), .VBIAS(cml_vbias));
  // the clock down to the select level through the level-shifting buffers
  (* keep *) cml_buf_ls1      u_buf_ls1 (.A_P(cml_ck_p), .A_N(cml_ck_n), .Z_P(cml_buf_ls1_p), .Z_N(cml_buf_ls1_n), .VBIAS(cml_vbias));
  (* keep *) cml_buf_ls2      u_buf_ls2 (.A_P(cml_buf_ls1_p), .A_N(cml_buf_ls1_n), .Z_P(cml_buf_ls2_p), .Z_N(cml_buf_ls2_n), .VBIAS(cml_vbias));
  // the CML signal through every other logic slice
  (* keep *) cml_buf_x1       u_buf_x1 (.A_P(cml_cmos2cml_p), .A_N(cml_cmos2cml_n), .Z_P(cml_buf_x1_p), .Z_N(cml_buf_x1_n), .VBIAS(cml_vbias));
  (* keep *) cml_buf_x2       u_buf_x2 (.A_P(cml_buf_x1_p), .A_N(cml_buf_x1_n), .Z_P(cml_buf_x2_p), .Z_N(cml_buf_x2_n), .VBIAS(cml_vbias));
  (* keep *) cml_buf_x4       u_buf_x4 (.A_P(cml_buf_x2_p), .A_N(cml_buf_x2_n), .Z_P(cml_buf_x4_p), .Z_N(cml_buf_x4_n), .VBIAS(cml_vbias));
  (* keep *) cml_and2         u_and2 (.A_P(cml_buf_x4_p), .A_N(cml_buf_x4_n), .B_P(cml_buf_x2_p), .B_N(cml_buf_x2_n), .Z_P(cml_and2_p), .Z_N(cml_and2_n), .VBIAS(cml_vbias));
  (* keep *) cml_xor2         u_xor2 (.A_P(cml_and2_p), .A_N(cml_and2_n), .B_P(cml_buf_x4_p), .B_N(cml_buf_x4_n), .Z_P(cml_xor2_p), .Z_N(cml_xor2_n), .VBIAS(cml_vbias));
  (* keep *) cml_sel2         u_sel2 (.D0_P(cml_xor2_p), .D0_N(cml_xor2_n), .D1_P(cml_and2_p), .D1_N(cml_and2_n), .S_P(cml_and2_p), .S_N(cml_and2_n), .Z_P(cml_sel2_p), .Z_N(cml_sel2_n), .VBIAS(cml_vbias));
  (* keep *) cml_latch        u_latch (.D_P(cml_sel2_p), .D_N(cml_sel2_n), .CLK_P(cml_buf_ls2_n), .CLK_N(cml_buf_ls2_p), .Q_P(cml_latch_p), .Q_N(cml_latch_n), .VBIAS(cml_vbias));
  (* keep *) cml_dff          u_dff (.D_P(cml_latch_p), .D_N(cml_latch_n), .CLK_P(cml_buf_ls2_p), .CLK_N(cml_buf_ls2_n), .Q_P(cml_dff_p), .Q_N(cml_dff_n), .VBIAS(cml_vbias));
  (* keep *) cml_sf           u_sf (.A_P(cml_dff_p), .A_N(cml_dff_n), .Z_P(cml_sf_p), .Z_N(cml_sf_n), .VBIAS(cml_vbias));
  (* keep *) cml_sf_cp        u_sf_cp (.A_P(cml_sf_p), .A_N(cml_sf_n), .Z_P(cml_sf_cp_p), .Z_N(cml_sf_cp_n), .VBIAS(cml_vbias));
  (* keep *) cml_term50       u_term50 (.A_P(cml_sf_cp_p), .A_N(cml_sf_cp_n), .VBIAS(cml_vbias));
  (* keep *) cml2cmos         u_cml2cmos (.A_P(cml_sf_cp_p), .A_N(cml_sf_cp_n), .Z(z_cmos), .VBIAS(cml_vbias));
  sg13g2_buf_1     k_buf (.A(z_cmos), .X(z_buf));
  sg13g2_dfrbp_1   k_ff1 (.CLK(clk), .RESET_B(rst_n), .D(z_buf), .Q(q_out), .Q_N());
  assign z_out = z_buf;
  (* keep *) cml_tail_mirror  u_tail_mirror (.IREF(cml_iref), .VBIAS(cml_vbias));
  (* keep *) cml_bias_replica u_bias_replica (.IREF(cml_iref_r), .VBIAS(cml_vbias_bias_replica));
  (* keep *) cml_tap          u_tap (.VBIAS(cml_vbias));
  (* keep *) cml_decap        u_decap (.VBIAS(cml_vbias));
  (* keep *) cml_filler       u_filler (.VBIAS(cml_vbias));
endmodule
