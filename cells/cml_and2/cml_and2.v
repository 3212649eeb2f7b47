// cml_and2: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_and2 (A_P, A_N, B_P, B_N, Z_P, Z_N, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  input B_P;
  input B_N;
  output Z_P;
  output Z_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = A_P & B_P;
  assign Z_N = ~(A_P & B_P);
  specify
    (A_P => Z_P) = (73.7, 65.9);
    (A_P *> Z_N) = (51.4, 48.3);
    (A_N *> Z_P) = (73.7, 65.9);
    (A_N => Z_N) = (51.4, 48.3);
    (B_P => Z_P) = (94.1, 69.1);
    (B_P *> Z_N) = (107.2, 160.9);
    (B_N *> Z_P) = (94.1, 69.1);
    (B_N => Z_N) = (107.2, 160.9);
  endspecify
endmodule
