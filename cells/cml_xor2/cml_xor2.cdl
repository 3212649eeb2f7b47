* cml_xor2: series-gated XOR (Gilbert-cell style). Two A pairs with crossed outputs over the
* B pair over the tail: B high selects the crossed pair. Z = A ^ B.
* The B inputs sit lower_shift below the A inputs (docs/slice.md).
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_xor2 A_P A_N B_P B_N Z_P Z_N VBIAS VDD VSS
M0A Z_N A_P T0 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M0B Z_P A_N T0 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M1A Z_N A_N T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M1B Z_P A_P T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS0 T0 B_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS1 T1 B_P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RA2 RA_1 Z_N VSS rppd w=0.5u l=1.545u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RB2 RB_1 Z_P VSS rppd w=0.5u l=1.545u m=1 b=0
.ENDS
