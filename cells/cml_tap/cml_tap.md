# cml_tap

Slice 0.96 x 11.34 um (10.89 um2). Views beside this file: cml_tap.cdl (hand), cml_tap.lef, cml_tap.v.

Tap/end slice: substrate ties on the VSS rails, n-well ties on the VDD rails, no devices.

Stated check instead of a function test: kit DRC zero, no device extracted, every pin
label on its own net (zeroripple.lvs.deviceless_check).
