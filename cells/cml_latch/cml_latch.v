// cml_latch: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_latch (D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBIAS, VDD, VSS);
  input D_P;
  input D_N;
  input CLK_P;
  input CLK_N;
  output Q_P;
  output Q_N;
  input VBIAS;
  inout VDD;
  inout VSS;
  reg iq;
  always @(CLK_P or D_P)
    if (CLK_P) iq = D_P;
  assign Q_P = iq;
  assign Q_N = ~iq;
  specify
    (D_P => Q_P) = (107.6, 91.2);
    (D_P *> Q_N) = (115.0, 115.8);
    (D_N *> Q_P) = (107.6, 91.2);
    (D_N => Q_N) = (115.0, 115.8);
    (CLK_P *> Q_P) = (164.2, 171.3);
    (CLK_P *> Q_N) = (141.9, 198.9);
    (CLK_N *> Q_P) = (164.2, 171.3);
    (CLK_N *> Q_N) = (141.9, 198.9);
    $setuphold(negedge CLK_P, posedge D_P, 52.9, -1.3);
    $setuphold(negedge CLK_P, negedge D_P, 72.2, -16.8);
    $setuphold(negedge CLK_P, posedge D_N, 72.2, -16.8);
    $setuphold(negedge CLK_P, negedge D_N, 52.9, -1.3);
  endspecify
endmodule
