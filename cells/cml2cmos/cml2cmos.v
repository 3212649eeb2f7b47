// cml2cmos: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml2cmos (A_P, A_N, Z, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  output Z;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z = A_P;
  specify
    (A_P *> Z) = (378.9, 499.5);
    (A_N *> Z) = (378.9, 499.5);
  endspecify
endmodule
