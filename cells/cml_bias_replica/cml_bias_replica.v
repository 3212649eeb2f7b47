// cml_bias_replica: current-mode slice, behavioural model (each rail of a pair its own pin).
// No timing arcs: a slice without logic.
`timescale 1ps/1fs
module cml_bias_replica (IREF, VBIAS, VDD, VSS);
  input IREF;
  output VBIAS;
  inout VDD;
  inout VSS;
endmodule
