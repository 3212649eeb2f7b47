* cml_and2: series-gated AND. Lower level: the B pair over the tail; its B_P branch feeds the
* A pair (upper level), its B_N branch pulls Z_P down directly. Z = A & B.
* The B inputs sit lower_shift below the A inputs (as the selector's S, docs/slice.md).
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_and2 A_P A_N B_P B_N Z_P Z_N VBIAS VDD VSS
MAP Z_N A_P T VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MAN Z_P A_N T VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MBP T B_P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MBN Z_P B_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RA2 RA_1 Z_N VSS rppd w=0.5u l=1.545u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RB2 RB_1 Z_P VSS rppd w=0.5u l=1.545u m=1 b=0
.ENDS
