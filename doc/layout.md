# Cell layout

## Overview

Every Esmaj cell is laid out by lclayout 0.0.18 from its schematic (cells/NAME/NAME.cdl) and its committed transistor positions (cells/NAME/placement.json). lclayout places the devices in one nmos and one pmos row and routes them on GatPoly and Metal1, with Metal2 jumpers where nets cross. esmaj.layout then finishes the cell on the template measured from the kit's cells, so that it abuts the kit's cells in a row. Pins are on Metal1 as in the kit, and the LEF covers inner Metal2 and Via1 with obstructions.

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
| Via1 pads | V1.c1 in Metal2; in Metal1 the least enclosure that gives a pad of M1.d area (0.30 um square) | rule table |
| GatPoly space | Gat.b + Cnt.d / 2 | see below |
| Metal1 space | M1.b + (Via1 pad - M1.a) / 2 | see below |
| Metal2 | Mn.a wide, Mn.b apart, a Via1 costs ten times a contact | rule table and routing cost |

The values that are not rules are routing settings, each chosen by a run that failed without it:

- With vertical tracks on the gate lines alone, a gate contact had no room beside the source and drain wires and the voter did not route.
- lclayout keeps a contact clear of fixed GatPoly by the contact's own size rather than by its pad, so the GatPoly space is widened by half the pad's enclosure. The plain space left a pad 0.13 um from a gate of esmaj_atmr_1, and the whole enclosure left a 0.04 um notch between two pads.
- lclayout judges a pad against other Metal1 as if it were a wire. A contact pad came 0.135 um from a Via1 pad on esmaj_atmr_1, so the Metal1 space is widened by the largest pad's reach beyond a wire.
- On GatPoly and Metal1 alone the C-element's routing had not settled within 100 iterations on lclayout's placement (a second run was stopped unsettled at 245), nor within 200 on a second placement with the output inverter first and each stack's devices side by side. With Metal2 allowed at a high cost it settled in 2 iterations.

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
2. The working placement is written from the committed positions and the current schematic's nets. Each device keeps the net that was placed on its left on the left. Where a changed schematic no longer has that net on the device, a flip flag decides, which records whether source and drain were swapped against the schematic as written.
3. lclayout routes the cell, with at most 200 routing iterations. An exception, a non-zero exit, an ERROR line in its log or a missing layout fails the build. lclayout runs in an environment of its own on Python 3.12 (.venv-layout), because its router orders Python sets that hold None, and before Python 3.12 the hash of None is its address. On the project's Python 3.11 three runs of esmaj_atmr_1 gave different wiring, and another build of Python 3.11 did not route the voter in 1000 iterations. On Python 3.12 the layout is the same from run to run and from folder to folder, with a fixed string hash seed.
4. The cell is widened to whole sites with lclayout's content centred, and by one more site while any Activ, GatPoly, Metal1 or Metal2 shape comes closer to a side than half its space rule. The rails, the tie strips with a contact at each site centre, NWell and pSD are drawn from the template, and lclayout's own well taps are switched off.
5. Where two devices of different widths share a diffusion, lclayout ends the wider one's extra width 0.04 um beside the narrower one's gate. That step is cut back to Gat.d, and the build fails if a contact loses its Cnt.c enclosure.
6. Each Metal1 shape below the M1.d area, and each Metal2 shape below the Mn.d area, is lengthened upwards and downwards, or sideways, while keeping M1.b or Mn.b to every other shape as already grown and half of it to the cell's sides. lclayout's own area fixer found no solution on esmaj_atmr_1. The build fails if no extension keeps the space.
7. Pin shapes on Metal1.pin are the whole Metal1 wire under each label, and the rails for VDD and VSS.

## Cells

The widths below are from `make layout`, and the routing times from the same run on this machine.

| Cell | Width | Devices | Metal2 | Routing time |
|---|---|---|---|---|
| esmaj_atmr_1 | 2.88 um (6 sites) | 8 | QB | 36 to 39 s |
| esmaj_cel2_1 | 3.84 um (8 sites) | 12 | the internal nodes between the stacks | 128 s |

## Cells drawn by a generator

None.
