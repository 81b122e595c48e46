# Cell layout

## Overview

Every Esmaj cell is laid out by lclayout 0.0.18 from its schematic (cells/NAME/NAME.cdl) and its committed transistor positions (cells/NAME/placement.json). lclayout places the devices in one nmos and one pmos row and routes them on GatPoly and Metal1. esmaj.layout then finishes the cell on the template measured from the kit's cells, so that it abuts the kit's cells in a row.

No cell so far needed a klayout.db generator of its own. A cell that does gets cells/NAME/layout.py and a row in the table at the end of this page.

## Technology file

esmaj/tech/sg13g2_lclayout.py is the lclayout technology module. It reads every rule value by name from the kit's rule table (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) and the layer numbers by name from the kit's layer properties (sg13g2.lyp). A rule that is missing from the table stops the build with the rule's name.

| Setting | Value | From |
|---|---|---|
| Gate length | Gat.a | rule table |
| Contacted gate pitch | Gat.a + 2 Cnt.f + Cnt.a = 0.51 um | rule table |
| Vertical routing tracks | a sixth of the gate pitch | see below |
| Horizontal routing tracks | half the Metal1 pitch, (M1.a + M1.b) / 2 | rule table |
| Distance of each diffusion row from its cell edge | the largest of pSD.j and pSD.d beyond the pSD tie strip, Gat.d + Gat.c and Act.b beyond the tie strip, and pSD.i inside the pSD body | rule table and template |
| Contact pads | Cnt.c in Activ, Cnt.d in GatPoly, M1.c1 in Metal1 on every side | rule table |
| GatPoly space | Gat.b + Cnt.d / 2 | see below |

The values that are not rules are routing settings. With vertical tracks on the gate lines alone, a gate contact had no room beside the source and drain wires and the voter did not route. lclayout keeps a contact clear of fixed GatPoly by the contact's own size rather than by its pad, so the GatPoly space is widened by half the pad's enclosure. The plain space left a pad 0.13 um from a gate of esmaj_atmr_1, and the whole enclosure left a 0.04 um notch between two pads.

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

1. The lclayout netlist is written from the schematic with the model names changed to nmos and pmos, because lclayout takes a model name that does not begin with n as a p device. Nothing else changes.
2. The working placement is written from the committed positions and the current schematic's nets. A flip flag per device records whether its source and drain are swapped against the schematic.
3. lclayout routes the cell. An exception, a non-zero exit, an ERROR line in its log or a missing layout fails the build. lclayout's routing order depends on Python sets that hold None, whose hash in Python 3.11 is its address, so lclayout runs with a fixed hash seed and without address randomisation. Without both, three runs of esmaj_atmr_1 gave different wiring.
4. The cell is widened to whole sites with lclayout's content centred. The rails, the tie strips with a contact at each site centre, NWell and pSD are drawn from the template, and lclayout's own well taps are switched off.
5. Where two devices of different widths share a diffusion, lclayout ends the wider one's extra width 0.04 um beside the narrower one's gate. That step is cut back to Gat.d, and the build fails if a contact loses its Cnt.c enclosure.
6. Each Metal1 shape below the M1.d area is lengthened upwards and downwards, or sideways, while keeping M1.b. lclayout's own area fixer found no solution on esmaj_atmr_1. The build fails if no extension keeps the space.
7. Pin shapes on Metal1.pin are the whole Metal1 wire under each label, and the rails for VDD and VSS.

## Cells

| Cell | Width | Devices | Layout |
|---|---|---|---|
| esmaj_atmr_1 | 2.88 um (6 sites) | 8 | lclayout |
| esmaj_cel2_1 | | 12 | lclayout |

## Cells drawn by a generator

None.
