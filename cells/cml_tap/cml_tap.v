// cml_tap: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
`timescale 1ps/1fs
module cml_tap (VBIAS, VDD, VSS);
  input VBIAS;
  inout VDD;
  inout VSS;
endmodule
