// cml_sel2: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_sel2 (D0_P, D0_N, D1_P, D1_N, S_P, S_N, Z_P, Z_N, VBIAS, VDD, VSS);
  input D0_P;
  input D0_N;
  input D1_P;
  input D1_N;
  input S_P;
  input S_N;
  output Z_P;
  output Z_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = (S_P & D1_P) | (~S_P & D0_P);
  assign Z_N = (S_P & D1_N) | (~S_P & D0_N);
  specify
    (D0_P => Z_P) = (71.3, 66.5);
    (D0_P *> Z_N) = (71.0, 63.6);
    (D0_N *> Z_P) = (71.3, 66.5);
    (D0_N => Z_N) = (71.0, 63.6);
    if (D0_P & !D1_P) (S_P *> Z_P) = (121.3, 144.6);
    if (D0_P & !D1_P) (S_P *> Z_N) = (119.8, 146.6);
    if (D0_P & !D1_P) (S_N *> Z_P) = (121.3, 144.6);
    if (D0_P & !D1_P) (S_N *> Z_N) = (119.8, 146.6);
    if (!D0_P & D1_P) (S_P => Z_P) = (140.9, 164.0);
    if (!D0_P & D1_P) (S_P *> Z_N) = (141.8, 162.6);
    if (!D0_P & D1_P) (S_N *> Z_P) = (140.9, 164.0);
    if (!D0_P & D1_P) (S_N => Z_N) = (141.8, 162.6);
    (D1_P => Z_P) = (72.9, 63.5);
    (D1_P *> Z_N) = (70.6, 67.1);
    (D1_N *> Z_P) = (72.9, 63.5);
    (D1_N => Z_N) = (70.6, 67.1);
  endspecify
endmodule
