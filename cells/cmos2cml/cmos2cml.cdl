* cmos2cml: CMOS to current-mode logic. The single-ended CMOS input A (0 V / VDD, from a kit
* cell) switches the pair MA/MB against VREF over the tail MT; A high pulls Z_N low (Z = A).
* VREF = VDD - 0.18 V is the node of a reference branch: the rppd chain RC1..RC4 from VDD over
* the sink MR (the tail's finger and length, 9 um: 45 uA) from the bias track, so the
* threshold tracks the loads and the bias. Two rppd segments per rail, each rail sized for the
* tail current of the state that pulls it down (A high: the tail node follows A up).
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cmos2cml A Z_P Z_N VBIAS VDD VSS
MA Z_N A TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MB Z_P VREF TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MR VREF VBIAS VSS VSS sg13_lv_nmos w=9u l=0.2u ng=6 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.175u m=1 b=0
RA2 RA_1 Z_N VSS rppd w=0.5u l=1.175u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.465u m=1 b=0
RB2 RB_1 Z_P VSS rppd w=0.5u l=1.465u m=1 b=0
RC1 VDD RC_1 VSS rppd w=0.5u l=1.675u m=1 b=0
RC2 RC_1 RC_2 VSS rppd w=0.5u l=1.675u m=1 b=0
RC3 RC_2 RC_3 VSS rppd w=0.5u l=1.675u m=1 b=0
RC4 RC_3 VREF VSS rppd w=0.5u l=1.675u m=1 b=0
.ENDS
