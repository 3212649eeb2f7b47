// cml_buf_ls1: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_buf_ls1 (A_P, A_N, Z_P, Z_N, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  output Z_P;
  output Z_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = A_P;
  assign Z_N = A_N;
  specify
    (A_P => Z_P) = (38.1, 37.1);
    (A_P *> Z_N) = (31.8, 33.3);
    (A_N *> Z_P) = (38.1, 37.1);
    (A_N => Z_N) = (31.8, 33.3);
  endspecify
endmodule
