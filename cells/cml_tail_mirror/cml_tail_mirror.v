// cml_tail_mirror: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
`timescale 1ps/1fs
module cml_tail_mirror (IREF, VBIAS, VDD, VSS);
  input IREF;
  output VBIAS;
  inout VDD;
  inout VSS;
endmodule
