* cml_sf_cp: differential source follower with capacitive peaking (the paper's selector
* output stage). cml_sf plus one MOS capacitor per side (MCP, MCN: sg13_lv_nmos with source
* and drain on the output, gate on the input), across each follower's gate and source.
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_sf_cp A_P A_N Z_P Z_N VBIAS VDD VSS
MFP VDD A_P Z_P VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MFN VDD A_N Z_N VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MIP Z_P VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
MIN Z_N VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
MCP Z_P A_P Z_P VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1
MCN Z_N A_N Z_N VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1
.ENDS
