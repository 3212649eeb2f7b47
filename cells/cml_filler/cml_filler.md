# cml_filler

Slice 1.44 x 11.34 um (16.33 um2). Views beside this file: cml_filler.cdl (hand), cml_filler.lef, cml_filler.v.

Filler: rails and the bias track only, the narrowest width that is DRC clean on its own; keeps a row of slices continuous.

Stated check instead of a function test: kit DRC zero, no device extracted, every pin
label on its own net (zeroripple.lvs.deviceless_check).
