// cmos2cml: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cmos2cml (A, Z_P, Z_N, VBIAS, VDD, VSS);
  input A;
  output Z_P;
  output Z_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = A;
  assign Z_N = ~A;
  specify
    (A *> Z_P) = (5.4, 2.8);
    (A *> Z_N) = (77.6, 81.8);
  endspecify
endmodule
