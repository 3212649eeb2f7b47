* cml_tail_mirror: the library's tail bias. A reference current into IREF flows through the
* diode-connected MREF (the tails' own device: 20 fingers of 1.5/0.2 um per 150 uA), so every
* tail of the same density on the bias track carries its share of it. The diode's gate node
* reaches the Metal3 bias track (VBIAS) through the rppd filter RF (five 0.5 um segments,
* 5 kohm), and the MOS capacitor MC (gate on VBIAS, source/drain/bulk on VSS) holds the track.
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_tail_mirror IREF VBIAS VDD VSS
MREF IREF IREF VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
MC VSS VBIAS VSS VSS sg13_lv_nmos w=15u l=1u ng=10 m=1
RF1 IREF RF_1 VSS rppd w=0.5u l=1.675u m=1 b=0
RF2 RF_2 RF_1 VSS rppd w=0.5u l=1.675u m=1 b=0
RF3 RF_2 RF_3 VSS rppd w=0.5u l=1.675u m=1 b=0
RF4 RF_4 RF_3 VSS rppd w=0.5u l=1.675u m=1 b=0
RF5 RF_4 VBIAS VSS rppd w=0.5u l=1.675u m=1 b=0
.ENDS
