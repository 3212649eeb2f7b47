* cml_buf_x1: MOS current-mode buffer. One differential pair (MA, MB) over a tail (MT);
* each load is two equal rppd segments in series (RA1+RA2, RB1+RB2), VDD at the top rail.
* Hand-written from the topology, kit CDL conventions:
*   M d g s b sg13_lv_nmos w=<total> l= ng=<fingers> m= ;  R a b sub rppd w= l= m= b=
* Z = A: A_P high steers the tail current into RA and pulls Z_N low.
* VBIAS sets the tail current (mirrored from a reference; see docs/slice.md).
.SUBCKT cml_buf_x1 A_P A_N Z_P Z_N VBIAS VDD VSS
MA Z_N A_P TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
MB Z_P A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.23u m=1 b=0
RA2 RA_1 Z_N VSS rppd w=0.5u l=1.23u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.23u m=1 b=0
RB2 RB_1 Z_P VSS rppd w=0.5u l=1.23u m=1 b=0
.ENDS
