* cml_latch: current-mode D latch. Upper level: the track pair (D) and the hold pair, whose
* gates are cross-coupled to the outputs (half the track pair: less load on Q); lower level: the clock pair steering the tail to
* the track pair while CLK is high and to the hold pair while CLK is low.
* The CLK inputs sit lower_shift below the D inputs (docs/slice.md).
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_latch D_P D_N CLK_P CLK_N Q_P Q_N VBIAS VDD VSS
M0A Q_N Q_P T0 VSS sg13_lv_nmos w=9u l=0.13u ng=9 m=1
M0B Q_P Q_N T0 VSS sg13_lv_nmos w=9u l=0.13u ng=9 m=1
M1A Q_N D_P T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
M1B Q_P D_N T1 VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS0 T0 CLK_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MS1 T1 CLK_P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=12 m=1
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
RA1 VDD RA_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RA2 RA_1 Q_N VSS rppd w=0.5u l=1.545u m=1 b=0
RB1 VDD RB_1 VSS rppd w=0.5u l=1.545u m=1 b=0
RB2 RB_1 Q_P VSS rppd w=0.5u l=1.545u m=1 b=0
.ENDS
