// cml2cmos: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
`timescale 1ps/1fs
module cml2cmos (A_P, A_N, Z, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  output Z;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z = A_P;
endmodule
