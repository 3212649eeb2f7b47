* cml_term50: 50-ohm line termination to VDD, one per rail of a differential CML line.
* Each rail is one wide, short rppd resistor from its pin to VDD (CML lines terminate to the
* supply): w=5um, l=0.695um -> 260 ohm/sq * 0.695/5.006 + 2 * 35e-6/5e-6 = 50.1 ohm at res_typ
* (kit model: rsh 260 ohm/sq, end resistance 35e-6 ohm.m per end). The resistor body is tied
* to VSS (substrate). VBIAS only passes through on its Metal3 track (no device on it).
* Hand-written from the topology, kit CDL conventions:
*   R a b sub rppd w= l= m= b=
.SUBCKT cml_term50 A_P A_N VBIAS VDD VSS
RP VDD A_P VSS rppd w=5u l=0.695u m=1 b=0
RN VDD A_N VSS rppd w=5u l=0.695u m=1 b=0
.ENDS
