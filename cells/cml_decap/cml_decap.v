// cml_decap: current-mode slice, behavioural model (each rail of a pair its own pin).
// No timing arcs: a slice without logic.
`timescale 1ps/1fs
module cml_decap (VBIAS, VDD, VSS);
  input VBIAS;
  inout VDD;
  inout VSS;
endmodule
