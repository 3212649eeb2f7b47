* cml_sf: differential source follower. Each input drives a follower (MFP, MFN: drain on VDD,
* source on the output) pulled down by its own current source (MIP, MIN) biased from the
* Metal3 bias track. Z = A, one Vgs lower; output impedance about 1/(gm+gds) of the follower.
* Hand-written from the topology (kit CDL conventions, w is the total width).
.SUBCKT cml_sf A_P A_N Z_P Z_N VBIAS VDD VSS
MFP VDD A_P Z_P VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MFN VDD A_N Z_N VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
MIP Z_P VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
MIN Z_N VBIAS VSS VSS sg13_lv_nmos w=30u l=0.2u ng=20 m=1
.ENDS
