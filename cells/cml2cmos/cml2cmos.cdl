* cml2cmos: CML to CMOS converter. An NMOS differential pair (MA, MB) over a tail (MT, gate on
* the bias track) with an sg13_lv_pmos current-mirror load (MD diode-connected on the A_P side,
* MM sourcing its current into OUT), then two CMOS inverters (MN1/MP1: OUT -> Y, MN2/MP2:
* Y -> Z) restore the rails and drive a kit cell input. Z = A: A_P high steers the tail current
* into MD, MM mirrors it into OUT while MB is off, OUT high, Y low, Z high.
* Hand-written from the topology, kit CDL conventions:
*   M d g s b sg13_lv_nmos|sg13_lv_pmos w=<total> l= ng=<fingers> m= (PMOS bulk VDD)
.SUBCKT cml2cmos A_P A_N Z VBIAS VDD VSS
MT TAIL VBIAS VSS VSS sg13_lv_nmos w=12u l=0.2u ng=8 m=1
MA D A_P TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
MB OUT A_N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
MD D D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MM OUT D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MN1 Y OUT VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y OUT VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=4 m=1
MN2 Z Y VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP2 Z Y VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=4 m=1
.ENDS
