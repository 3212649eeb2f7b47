* cml_tap: tap/end slice. Substrate ties on the VSS rails, n-well ties on the VDD rails, and
* the VBIAS Metal3 bias track straight through (a row of slices keeps one bias); no devices.
* Hand-written.
.SUBCKT cml_tap VBIAS VDD VSS
.ENDS
