// cml_dff: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ arc benches (arcs.py) at a 20 ps input transition and
// the cell's bench load: rise and fall of each output rail, per arc and condition.
`timescale 1ps/1fs
module cml_dff (D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBIAS, VDD, VSS);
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
  always @(posedge CLK_P)
    iq <= D_P;
  assign Q_P = iq;
  assign Q_N = ~iq;
  specify
    (CLK_P *> Q_P) = (172.9, 182.7);
    (CLK_P *> Q_N) = (170.7, 204.4);
    (CLK_N *> Q_P) = (172.9, 182.7);
    (CLK_N *> Q_N) = (170.7, 204.4);
    $setuphold(posedge CLK_P, posedge D_P, 122.5, 10.3);
    $setuphold(posedge CLK_P, negedge D_P, 192.1, -20.6);
    $setuphold(posedge CLK_P, posedge D_N, 192.1, -20.6);
    $setuphold(posedge CLK_P, negedge D_N, 122.5, 10.3);
  endspecify
endmodule
