# Phase 2: the paper's interconnect on the SG13G2 stack

A double-railed TopMetal2 pair over a Metal1 ground strip (cells/link.py) and the same pair
without the strip; `make link` (zeroripple.interconnect) rebuilds both, DRCs them, extracts them,
builds their RC ladders and simulates a slice driving a slice through them.

## One-tenth of a wavelength at 40 GHz, recomputed for this stack

l = c / (10 f sqrt(eps_eff)), f = 40 GHz. The paper's eps_eff = 7.0 gives 283 um (its 280 um).

The kit's stack (its ITF, libs.tech/parasitics/itf/sg13g2_typ.itf; heights accumulate over the
dielectrics, a conductor sits on the dielectric below it; the heights reproduce the kit's Magic
deck's area capacitances: TopMetal2-Metal1 3.731 vs 3.716 aF/um2, TopMetal2-substrate 3.180 vs 3.233 aF/um2):

| layer | kind | z0 um | z1 um | eps_r |
|---|---|---|---|---|
| air | dielectric | 15.03 | 20.03 | 1.0 |
| nitTop | dielectric | 14.63 | 15.03 | 6.6 |
| oxTopMetal2 | dielectric | 13.13 | 14.63 | 4.1 |
| oxTopMetal2 | dielectric | 11.63 | 13.13 | 4.1 |
| TopMetal2 | conductor | 11.63 | 14.63 |  |
| oxTopMetal1 | dielectric | 6.83 | 11.63 | 4.1 |
| TopMetal1 | conductor | 6.83 | 8.83 |  |
| ox5 | dielectric | 5.49 | 6.83 | 4.1 |
| Metal5 | conductor | 5.49 | 5.98 |  |
| ox4 | dielectric | 4.46 | 5.49 | 4.1 |
| Metal4 | conductor | 4.46 | 4.95 |  |
| ox3 | dielectric | 3.43 | 4.46 | 4.1 |
| Metal3 | conductor | 3.43 | 3.92 |  |
| ox2 | dielectric | 2.40 | 3.43 | 4.1 |
| Metal2 | conductor | 2.40 | 2.89 |  |
| ox1 | dielectric | 1.48 | 2.40 | 4.1 |
| Metal1 | conductor | 1.48 | 1.90 |  |
| dummyOx | dielectric | 0.84 | 1.48 | 4.1 |

TopMetal2's bottom is h = 9.73 um above Metal1's top, all oxide (eps_r 4.1); above TopMetal2 lie oxide beside it, nitride (6.6) and air. For a 2 um strip:

| treatment | eps_eff | one-tenth wavelength |
|---|---|---|
| Hammerstad-Jensen microstrip, air above (a lower bound) | 2.44 | 480 um |
| buried in the oxide (eps_r 4.1) | 4.10 | 370 um |
| 2-D field solution with the real cover (field2d.py) | 3.30 | **413 um** |

The link used below is 500 um long, beyond 413 um.

## The pair, re-chosen for this stack

- rails W = 2 um (TopMetal2's minimum width), S = 5.34 um apart: the rest of the 11.34 um slice height once each rail keeps half a TopMetal2 space from its row edge
- the library's drivers are CML loads of 1.6-1.9 kohm, not the paper's 25-60 ohm followers: the rail's
  5.5 mohm/um is nothing beside them, the capacitance a differential driver charges (per rail: to ground plus twice the mutual) is what counts, and it is lowest at the narrowest,
  widest-apart rails (the trade-off below, 2-D field solution of the drawn cross-section)
- ground: Metal1 VSS plates as wide as the frame allows (the paper's 18 um strip at h = 1.5 um cannot be copied at h = 9.7 um in an 11.34 um slice), joined to both VSS rails

| W um | S um | differential C per rail aF/um | Z per rail, odd mode, ohm | R mohm/um |
|---|---|---|---|---|
| 2 | 5.34 | 121 | 51 | 5.5 |
| 2.5 | 4.34 | 139 | 44 | 4.4 |
| 3 | 3.34 | 165 | 38 | 3.7 |
| 3.67 | 2 | 231 | 27 | 3.0 |

## Extracted per-length values (Magic, slopes between 20.16 and 500.16 um)

From the nominal extraction style (the typ corner's); the ladders below use these at every corner
while the slices driving and receiving them are extracted in each corner's own style.

| aF/um (R: mohm/um) | with the ground strip | without |
|---|---|---|
| rail to VSS (the strip) | 14.9 | 1.1 |
| rail to substrate | 30.0 | 42.2 |
| rail to all AC ground | 46.3 | 45.1 |
| between the rails | 31.4 | 31.4 |
| R per rail (the kit's TopMetal2 sheet resistance over W) | 5.50 | 5.50 |
| each end's via stack, ohm (the kit's per-via R) | 3.45 | 3.45 |

DRC (the kit's deck, --no_density): cml_link_gnd_l20 0, cml_link_gnd_l500 0, cml_link_nognd_l20 0, cml_link_nognd_l500 0 errors.

Each is modelled as an RC ladder of 10 um sections from these values (interconnect.ladder): a series R per rail, C to ground per rail and C between the rails per section,
the end stacks' R and C at the pins. Magic's resistance extraction crashes on these nets, so R is the
kit's sheet and via resistance.

## A slice driving a slice 500 um away

The extracted cml_buf_x2 drives the ladder, the extracted cml_buf_x1 receives it, PRBS7 at 3 Gbit/s (the demonstrator's highest full rate); 'none' joins them directly.

| corner | line | delay ps | far-end rise 20-80 ps | far-end eye | receiver bit errors |
|---|---|---|---|---|---|
| slow | gnd | 76.8 | 130.9 | 0.87 | 0/125 |
| slow | nognd | 75.7 | 129.6 | 0.87 | 0/125 |
| slow | none | 39.6 | 68.2 | 0.97 | 0/125 |
| typ | gnd | 70.3 | 123.9 | 0.89 | 0/125 |
| typ | nognd | 69.2 | 122.5 | 0.90 | 0/125 |
| typ | none | 34.9 | 61.6 | 0.98 | 0/125 |

What it shows: on this stack the strip changes the total capacitance by a few per cent and the
delay by about as much; what it changes is where the rail's field ends, on VSS metal instead of the
substrate (a defined, quiet return path beside the analog front end). An RC ladder has no inductance:
it shows the line's delay and the charge it takes, not the reflections the paper's matching removes,
which at 1.6-1.9 kohm sources and a few Gbit/s are far below the RC time constants here.

Where the pair would go: a CML link longer than the recomputed 413 um. The demonstrator has none (its slices abut, joined over the cells, the whole row 163 um long); the block's longest CML net is shorter than that (the half perimeter of its pins, in build/block/block.json). So neither needs it; the bench above is where it is used.
