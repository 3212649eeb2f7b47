// cml_mux21_demo: current-mode slice, behavioural model (each rail of a pair its own pin).
// Delays from its extracted typ bench (demo_bench.py) at 2.5 Gbit/s: clock to Z, Z rising and falling (the differential crossing).
`timescale 1ps/1fs
module cml_mux21_demo (D0_P, D0_N, D1_P, D1_N, CLK_P, CLK_N, Z_P, Z_N, IREF, VBIAS, VDD, VSS);
  input D0_P;
  input D0_N;
  input D1_P;
  input D1_N;
  input CLK_P;
  input CLK_N;
  output Z_P;
  output Z_N;
  input IREF;
  input VBIAS;
  inout VDD;
  inout VSS;
  assign Z_P = (CLK_P & D1_P) | (~CLK_P & D0_P);
  assign Z_N = (CLK_P & D1_N) | (~CLK_P & D0_N);
  specify
    (CLK_P *> Z_P) = (395.5, 390.3);
    (CLK_P *> Z_N) = (395.5, 390.3);
    (CLK_N *> Z_P) = (395.5, 390.3);
    (CLK_N *> Z_N) = (395.5, 390.3);
  endspecify
endmodule
