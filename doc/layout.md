# Cell layout

## Overview

Every Esmaj cell is wired on GatPoly and Metal1 alone, as the kit's cells are. No cell has Metal2 or Via1, so a block's router reaches every pin from the Metal2 tracks above it and can use every Metal2 track over the cells. The layout step refuses a cell that has either layer.

A cell is laid out by lclayout 0.0.18 from its schematic (cells/NAME/NAME.cdl) and committed transistor positions (cells/NAME/placement.json), or, where lclayout cannot route it on GatPoly and Metal1, drawn by a klayout.db generator of its own (cells/NAME/layout.py). In both cases esmaj.layout then finishes the cell on the template measured from the kit's cells, so that it abuts the kit's cells in a row. Pins are on Metal1 as in the kit. Both cells of this release are drawn by their generators, and the lclayout flow is held by the tests on a test cell (tests/cases/lclayout).

## Technology file

esmaj/tech/sg13g2_lclayout.py is the lclayout technology module. It reads every rule value by name from the kit's rule table (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) and the layer numbers by name from the kit's layer properties (sg13g2.lyp). A rule that is missing from the table stops the build with the rule's name.

| Setting | Value | From |
|---|---|---|
| Routing layers | GatPoly and Metal1 | the block's router owns Metal2 |
| Gate length | Gat.a | rule table |
| Contacted gate pitch | Gat.a + 2 Cnt.f + Cnt.a = 0.51 um | rule table |
| Vertical routing tracks | a sixth of the gate pitch | see below |
| Horizontal routing tracks | half the Metal1 pitch, (M1.a + M1.b) / 2 | rule table |
| Distance of each diffusion row from its cell edge | the largest of pSD.j and pSD.d beyond the pSD tie strip, Gat.d + Gat.c and Act.b beyond the tie strip, and pSD.i inside the pSD body | rule table and template |
| Contact pads | Cnt.c in Activ, Cnt.d in GatPoly, M1.c1 in Metal1 on every side (0.26 um square) | rule table |
| GatPoly space | Gat.b + Cnt.d / 2 | see below |
| Metal1 space | M1.b + (contact pad - M1.a) / 2 = 0.23 um | see below |

The values that are not rules are routing settings, each chosen by a run that failed without it:

- With vertical tracks on the gate lines alone, a gate contact had no room beside the source and drain wires and the voter did not route.
- lclayout keeps a contact clear of fixed GatPoly by the contact's own size rather than by its pad, so the GatPoly space is widened by half the pad's enclosure. The plain space left a pad 0.13 um from a gate of esmaj_atmr_1, and the whole enclosure left a 0.04 um notch between two pads.
- lclayout keeps a contact's pad clear of other wires, but not of another contact's pad. With the plain Metal1 space the voter routed, and the kit's deck found three M1.b violations between contact pads 0.15 um apart. With the space widened by the pad's reach beyond a wire, two pads can come no closer than M1.b.

## Template

esmaj.tech.template measures the template from the kit's GDS each time the library is built, at the sides of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1, which must agree. All 84 cells of the kit show the same values at their sides.

| Template value | Measured |
|---|---|
| Site | CoreSite, 0.48 by 3.78 um (kit LEF) |
| Rails | Metal1, 0.44 um, centred on the bottom and top edges |
| Tie strips | Activ from -0.15 to 0.15 um and from 3.63 to 3.93 um, full width |
| NWell | from 1.75 to 4.17 um, 0.24 um beyond each side |
| pSD | from -0.18 to 0.18 um and from 1.76 to 3.60 um, at least 0.07 um beyond each side |

## Layout steps

1. The lclayout netlist is written from the schematic with the model names changed to nmos and pmos, because lclayout takes a model name that does not begin with n as a p device. Nothing else changes. A device whose gate length is not Gat.a is refused by name, because lclayout and the generators draw every gate at Gat.a.
2. The working placement is written from the committed positions and the current schematic's nets. Each device keeps the net that was placed on its left on the left. Where a changed schematic no longer has that net on the device, a flip flag decides, which records whether source and drain were swapped against the schematic as written.
3. lclayout routes the cell, with at most 120 routing iterations. A route that has not settled by then stops and the build says so. An exception, a non-zero exit, an ERROR line in its log or a missing layout fails the build. lclayout runs in an environment of its own on Python 3.12 (.venv-layout), because its router orders Python sets that hold None, and before Python 3.12 the hash of None is its address. On the project's Python 3.11 three runs of esmaj_atmr_1 gave different wiring, and another build of Python 3.11 did not route the voter in 1000 iterations. On Python 3.12 the layout is the same from run to run and from folder to folder, with a fixed string hash seed.
4. A cell with a generator skips steps 2 and 3. Its generator draws Activ, GatPoly, Cont, Metal1 and the pin labels in lclayout's frame, with the diffusion rows at lclayout's distance from the cell edges.
5. A layout with any Metal2 or Via1 is refused. The cell is widened to whole sites with its content centred, and by one more site while any Activ, GatPoly or Metal1 shape comes closer to a side than half its space rule. The rails, the tie strips with a contact at each site centre, NWell and pSD are drawn from the template, and lclayout's own well taps are switched off.
6. Where two devices of different widths share a diffusion, lclayout ends the wider one's extra width 0.04 um beside the narrower one's gate. That step is cut back to Gat.d, and the build fails if a contact loses its Cnt.c enclosure.
7. Each Metal1 shape below the M1.d area is lengthened upwards and downwards, or sideways, while keeping M1.b to every other shape as already grown and half of it to the cell's sides. lclayout's own area fixer found no solution on esmaj_atmr_1. The build fails if no extension keeps the space.
8. Pin shapes on Metal1.pin are the whole Metal1 wire under each label, and the rails for VDD and VSS.

## Cells

The widths below are from `make layout`. Before Metal2 was taken out of the cells, esmaj_atmr_1 was 6 sites wide and esmaj_cel2_1 8 sites, both laid out by lclayout with Metal2 inside.

| Cell | Width | Area | Devices in the layout | Drawn by | Metal2 |
|---|---|---|---|---|---|
| esmaj_atmr_1 | 3.36 um (7 sites) | 12.701 um2 (was 10.886) | 8, the output inverter in two fingers | cells/esmaj_atmr_1/layout.py | none |
| esmaj_cel2_1 | 4.32 um (9 sites) | 16.330 um2 (was 14.515) | 12, the output inverter in two fingers | cells/esmaj_cel2_1/layout.py | none |

## Cells drawn by a generator

lclayout's router did not settle either cell on GatPoly and Metal1 reliably. The runs below used the technology file above, with the routing limits given.

| Cell | What lclayout did |
|---|---|
| esmaj_atmr_1 | Positions with an empty column between the input inverters and the output inverter settled in 77 iterations (132 s). The same positions with inputs A and B swapped, A and C, or B and C had not settled after 323 to 338 iterations, when the runs were stopped, and the voter's earlier positions and three other placements did not settle in 150 to 200. A fault patch or a re-sizing could not be relied on to route. |
| esmaj_cel2_1 | Five placements did not settle in 200 to 300 iterations. Q runs from the output inverter to the gates of its feedback devices and QB from the stacks to the inverter's gate, and with straight gates on the 0.51 um pitch the router found no way for both to cross between the rows beside the A and B wires. |

Both generators share esmaj/generator.py. Every gate is one straight GatPoly line on the contacted pitch. The output inverter is folded into two fingers of half the schematic's width each, with the output in the diffusion column between them, and the extraction merges the fingers back into the schematic's devices. The inverter's input reaches its gate on two Metal1 tracks, one beside each row, through contacts moved off the gate so that they keep M1.b from the output wire. The pitch before the inverter is widened to 0.53 um so that those contacts keep Gat.b from the gate on their left. The nmos and pmos sides of the inverter's input then join through its GatPoly.

| Cell | nmos row | Between the rows |
|---|---|---|
| esmaj_atmr_1 | QB -A- VSS -B- QB -C- VSS -QB- X -QB- VSS | a Metal1 bar 0.26 um wide over each input's contact, X widened beside its column |
| esmaj_cel2_1 | N2 -B- VSS -A- N2 -Q- QB -B- N1 -A- VSS -QB- Q -QB- VSS | Q, A and B on tracks of their own, Q to its feedback gate, each input widened where no other track runs beside it |

The pmos rows are the same with P2, P1 and VDD. A generator takes every spacing from the rule table and the device widths from the schematic, and it refuses input devices of unequal width. It draws its own wiring, so a change to the schematic's wiring is not followed by the layout and fails LVS.

## Pin access

`make pin-access` (python -m esmaj.pin_access) places every cell between sg13g2_inv_1 and sg13g2_nand2_1 in OpenROAD, on the ihp-sg13g2 platform's technology LEF and tracks, in both orientations of both row flips and at all seven site offsets against the 0.42 um Metal2 pitch, and counts the access points that `pin_access` finds on each signal pin. Every pin must have at least two in every placement. OpenROAD stops looking once a pin has three, so three means three or more. On the layouts above, at the sizes of doc/sizing.md, every signal pin of both cells has three or more in all 112 placements (`make pin-access`, 108 s on four cores of this machine). The LEF before this change failed it, with no access point on A and B of esmaj_atmr_1 and on B of esmaj_cel2_1.

## Antenna data

The LEF gives ANTENNAGATEAREA with ANTENNAMODEL OXIDE1 on each input and ANTENNADIFFAREA on each output, on Metal1, as the kit's LEF does. esmaj.views.lef measures them from the layout: the gate area is the GatPoly over Activ that the pin's net reaches, and the diffusion area is the Activ, less the gates, of the source and drain regions that the net contacts. The same measurement gives every figure of the kit's LEF from the kit's GDS.
