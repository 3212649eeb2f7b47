* cml_buf_x1: MOS current-mode buffer, one differential pair over a tail, rppd loads.
* Hand-written from the topology (not derived from layout). Kit CDL conventions:
* M d g s b sg13_lv_nmos w=<total> l= ng= m= ; R a b sub rppd w= l= m= b=
* A_P high pulls Z_N low: Z = A (non-inverting). VBIAS sets the tail current.
.SUBCKT cml_buf_x1 A_P A_N Z_P Z_N VBIAS VDD VSS
MA Z_N A_P TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MB Z_P A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=20u l=0.2u ng=8 m=1
RA VDD Z_N VSS rppd w=0.5u l=2.97u m=1 b=0
RB VDD Z_P VSS rppd w=0.5u l=2.97u m=1 b=0
.ENDS
