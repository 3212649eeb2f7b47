// cml_term50: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
`timescale 1ps/1fs
module cml_term50 (A_P, A_N, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  input VBIAS;
  inout VDD;
  inout VSS;
endmodule
