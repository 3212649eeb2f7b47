* cml_dff: current-mode master-slave D flip-flop, two cml_latch slices side by side.
* The master (XM) is transparent while CLK is low: its clock pins take the clock crossed.
* The slave (XS) is transparent while CLK is high, so Q takes D at CLK's rising edge.
* M_P/M_N is the master-to-slave pair (master Q to slave D), an inner net with no pin.
* Hand-written from the topology; cml_latch is the library's own latch (cml_latch.cdl).
.INCLUDE ../cml_latch/cml_latch.cdl
.SUBCKT cml_dff D_P D_N CLK_P CLK_N Q_P Q_N VBIAS VDD VSS
XM D_P D_N CLK_N CLK_P M_P M_N VBIAS VDD VSS cml_latch
XS M_P M_N CLK_P CLK_N Q_P Q_N VBIAS VDD VSS cml_latch
.ENDS
