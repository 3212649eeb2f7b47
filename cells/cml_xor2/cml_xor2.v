// cml_xor2: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_xor2 (A_P, A_N, B_P, B_N, Z_P, Z_N, VBIAS, VDD, VSS);
  input A_P;
  input A_N;
  input B_P;
  input B_N;
  output Z_P;
  output Z_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = A_P ^ B_P;
  assign Z_N = ~(A_P ^ B_P);
  specify
    if (!B_P) (A_P => Z_P) = (60.4, 55.5);
    if (!B_P) (A_P *> Z_N) = (54.0, 50.5);
    if (!B_P) (A_N *> Z_P) = (60.4, 55.5);
    if (!B_P) (A_N => Z_N) = (54.0, 50.5);
    if (!A_P) (B_P => Z_P) = (139.5, 164.1);
    if (!A_P) (B_P *> Z_N) = (137.7, 158.5);
    if (!A_P) (B_N *> Z_P) = (139.5, 164.1);
    if (!A_P) (B_N => Z_N) = (137.7, 158.5);
    if (B_P) (A_P *> Z_P) = (62.0, 57.3);
    if (B_P) (A_P *> Z_N) = (58.1, 52.0);
    if (B_P) (A_N *> Z_P) = (62.0, 57.3);
    if (B_P) (A_N *> Z_N) = (58.1, 52.0);
    if (A_P) (B_P *> Z_P) = (132.8, 149.3);
    if (A_P) (B_P *> Z_N) = (121.8, 154.3);
    if (A_P) (B_N *> Z_P) = (132.8, 149.3);
    if (A_P) (B_N *> Z_N) = (121.8, 154.3);
  endspecify
endmodule
