* cml_buf_x4: four times cml_buf_x1's drive. The same pair-over-tail buffer with four times the
* tail current and four times the device widths, into a quarter of the load: the same 250 mV
* swing into four times the load capacitance at the same delay. Each load is one 1 um wide rppd
* segment: at 0.5 um (x1, x2) a quarter of x1's load would be 0.48 um long, under the kit's
* 0.5 um minimum (Rppd.a/Rppd.e). Hand-written from the topology (kit CDL conventions).
* Z = A.
.SUBCKT cml_buf_x4 A_P A_N Z_P Z_N VBIAS VDD VSS
MA Z_N A_P TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=32 m=1
MB Z_P A_N TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=32 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=120u l=0.2u ng=80 m=1
RA VDD Z_N VSS rppd w=1u l=1.225u m=1 b=0
RB VDD Z_P VSS rppd w=1u l=1.225u m=1 b=0
.ENDS
