* cml_sel2: series-gated 2:1 selector core (the paper's selector, MOS current mode).
* Upper level: the D0 pair (M0A, M0B) and the D1 pair (M1A, M1B) share the loads.
* Lower level: the select pair (MS0, MS1) steers the tail current to T0 or T1.
* Bottom: the tail MT. Loads: two rppd segments in series per side.
* Z = S ? D1 : D0. The select inputs sit lower_shift below the data inputs (docs/slice.md).
* Hand-written from the topology, kit CDL conventions (w is the total width).
.SUBCKT cml_sel2 D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VBIAS VDD VSS
M0A Z_N D0_P T0 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M0B Z_P D0_N T0 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M1A Z_N D1_P T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M1B Z_P D1_N T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS0 T0 S_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS1 T1 S_P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.54u m=1 b=0
RA2 RA_1 Z_N VSS rppd w=0.5u l=1.54u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.54u m=1 b=0
RB2 RB_1 Z_P VSS rppd w=0.5u l=1.54u m=1 b=0
.ENDS
