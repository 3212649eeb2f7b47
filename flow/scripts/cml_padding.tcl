# A slice on another bias net must not abut the main bias domain: its Metal3 VBIAS track runs
# edge to edge, so abutment would short its cml_vbias_* to cml_vbias. Padding (in sites) keeps a
# gap that the kit's fill cells (no Metal3) fill. The placer holds padding, not the ODB: every
# stage that runs detailed placement sets it (config.mk). Set after the general padding below.
# Every slice (each is on a bias net) one site from its neighbours: a one-site gap between two slices would take the
# kit's sg13g2_fill_1, whose pSD (0.62 x 0.36 um, under pSD.k's 0.25 um2) has nothing to merge
# with on a slice rail without pSD at its edge (the block's DRC found one between cml_filler and
# cml_decap); two sites or more take fill cells whose pSD merge with each other or a kit cell's.
set_placement_padding -instances [get_cells -of_objects [get_nets cml_vbias*]] -left 1 -right 1
set_placement_padding -instances [get_cells -of_objects [get_nets cml_vbias_*]] -left 2 -right 2
