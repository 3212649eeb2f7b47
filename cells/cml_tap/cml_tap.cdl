* cml_tap: tap/end slice. Substrate ties on the VSS rails, n-well ties on the VDD rails;
* no devices. Hand-written.
.SUBCKT cml_tap VDD VSS
.ENDS
