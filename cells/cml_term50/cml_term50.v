// cml_term50: current-mode slice, behavioural model (each rail of a pair its own pin).
// No timing arcs: a slice without logic.
`timescale 1ps/1fs
module cml_term50 (A_P, A_N, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  input VBIAS;
  inout VDD;
  inout VSS;
endmodule
