* cml_filler: filler slice, no devices. The VDD/VSS rails and the VBIAS Metal3 bias track
* pass straight through from edge to edge so that a row of slices stays continuous.
* Hand-written.
.SUBCKT cml_filler VBIAS VDD VSS
.ENDS
