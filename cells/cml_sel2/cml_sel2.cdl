* cml_sel2: series-gated 2:1 selector core. Upper level: D0 and D1 pairs sharing the loads;
* lower level: the select pair steering the tail current to one of them; tail device at the bottom.
* Z = S ? D1 : D0. Select inputs sit a level shift below the data inputs (see docs/slice.md).
.SUBCKT cml_sel2 D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VBIAS VDD VSS
M0A Z_N D0_P T0 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
M0B Z_P D0_N T0 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
M1A Z_N D1_P T1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
M1B Z_P D1_N T1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
MS0 T0 S_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
MS1 T1 S_P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=20u l=0.2u ng=8 m=1
RA VDD Z_N VSS rppd w=0.5u l=2.97u m=1 b=0
RB VDD Z_P VSS rppd w=0.5u l=2.97u m=1 b=0
.ENDS
