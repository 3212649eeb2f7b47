// cml_buf_x4: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
`timescale 1ps/1fs
module cml_buf_x4 (A_P, A_N, Z_P, Z_N, VBIAS, VDD, VSS);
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
    (A_P => Z_P) = (29.4, 29.4);
    (A_P *> Z_N) = (29.4, 29.4);
    (A_N *> Z_P) = (29.4, 29.4);
    (A_N => Z_N) = (29.4, 29.4);
  endspecify
endmodule
