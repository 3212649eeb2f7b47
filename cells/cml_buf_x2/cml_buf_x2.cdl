* cml_buf_x2: twice cml_buf_x1's drive. The same pair-over-tail buffer with twice the tail
* current and twice the device widths, into half the load: the same 250 mV swing into twice
* the load capacitance at the same delay. Hand-written from the topology (kit CDL conventions).
* Z = A.
.SUBCKT cml_buf_x2 A_P A_N Z_P Z_N VBIAS VDD VSS
MA Z_N A_P TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MB Z_P A_N TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=60u l=0.2u ng=40 m=1
RA VDD Z_N VSS rppd w=0.5u l=1.23u m=1 b=0
RB VDD Z_P VSS rppd w=0.5u l=1.23u m=1 b=0
.ENDS
