// cml_dff: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from the extracted typ characterization (reports/characterization.csv).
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
    (CLK_P => Q_P) = (217.0, 217.0);
    (CLK_P *> Q_N) = (217.0, 217.0);
    $setuphold(posedge CLK_P, D_P, 165.6, -106.3);
    $setuphold(posedge CLK_P, D_N, 165.6, -106.3);
  endspecify
endmodule
