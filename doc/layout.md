# Cell layout

## Overview

Every Esmaj cell is wired on GatPoly and Metal1 alone, as the kit's cells are. No cell has Metal2 or Via1, so a block's router reaches every pin from the Metal2 tracks above it and can use every Metal2 track over the cells. The layout step refuses a cell that has either layer.

Every library cell is drawn by a klayout.db generator of its own (cells/NAME/layout.py on esmaj/generator.py), which takes every net from the cell's schematic (cells/NAME/NAME.cdl). `make layout` runs `python -m esmaj.layout draw NAME` for each cell, and esmaj.layout then finishes the cell on the template measured from the kit's cells, so that it abuts the kit's cells in a row. Pins are on Metal1 as in the kit. CI and the fault builds draw the cells this way and never run lclayout.

lclayout 0.0.18 (LibreCell) is tried on every cell outside CI by `make lclayout-trial`, on the technology file below. It settled none of the three drawn cells on GatPoly and Metal1, so each is drawn by its generator.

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

1. The generator reads the schematic and lays out the two diffusion rows in the order that layout.py commits, with the nets, widths and types of the schematic (see Generators below). It refuses a device whose gate length is not Gat.a, because every gate is drawn at Gat.a.
2. layout.py wires the rows by net name, and the generator checks that no two nets touch and that every net is drawn in one piece.
3. A layout with any Metal2 or Via1 is refused. The cell is widened to whole sites with its content centred, and by one more site while any Activ, GatPoly or Metal1 shape comes closer to a side than half its space rule. The rails, the tie strips with a contact at each site centre, NWell and pSD are drawn from the template.
4. Each Metal1 shape below the M1.d area is lengthened upwards and downwards, or sideways, while keeping M1.b to every other shape as already grown and half of it to the cell's sides. The build fails if no extension keeps the space.
5. Pin shapes on Metal1.pin are the whole Metal1 wire under each label, and the rails for VDD and VSS.

The drawing is in lclayout's frame, with the diffusion rows at lclayout's distance from the cell edges, so that a cell routed by lclayout in the trial is finished by the same steps 3 to 5. For lclayout, the schematic's model names are changed to nmos and pmos, and each device keeps the net that was placed on its left on the left, or else follows a flip flag that records whether source and drain were swapped against the schematic as written. lclayout runs in an environment of its own on Python 3.12 (.venv-layout), because its router orders Python sets that hold None, and before Python 3.12 the hash of None is its address. Where two devices of different widths share a diffusion, lclayout ends the wider one's extra width 0.04 um beside the narrower one's gate, and the finishing cuts that step back to Gat.d.

## Cells

The widths below are from `make layout`. Before Metal2 was taken out of the cells, esmaj_atmr_1 was 6 sites wide and esmaj_cel2_1 8 sites, both laid out by lclayout with Metal2 inside.

| Cell | Width | Area | Devices in the layout | Drawn by | Metal2 |
|---|---|---|---|---|---|
| esmaj_atmr_1 | 3.36 um (7 sites) | 12.701 um2 (was 10.886) | 8, the output inverter in two fingers | cells/esmaj_atmr_1/layout.py | none |
| esmaj_atmrst_1 | 5.28 um (11 sites) | 19.958 um2 | 12, each in one finger | cells/esmaj_atmrst_1/layout.py | none |
| esmaj_cel2_1 | 4.32 um (9 sites) | 16.330 um2 (was 14.515) | 12, the output inverter in two fingers | cells/esmaj_cel2_1/layout.py | none |
| esmaj_atmrl_1 | 23.04 um (48 sites) | 87.091 um2 | 50, each in one finger | cells/esmaj_atmrl_1/layout.py | none |

## Generators

A generator commits two things in cells/NAME/layout.py: the order of the devices in each row (NMOS and PMOS, by device name), and the wiring between the rows (draw(sketch), by net name). Everything else comes from the schematic at each build: every device's drain, gate, source and body, its type (sg13_lv_nmos or sg13_lv_pmos), width and length. A changed schematic is therefore drawn through the same order and wiring, or refused by name.

All generators share esmaj/generator.py. Every gate is one straight GatPoly line on the contacted pitch, and both rows share the gate lines. The rows are built as follows:

- Each device is turned so that it shares its diffusion with its left neighbour wherever a net allows, which gives the fewest diffusion breaks. Where both turns are equal, the device keeps its drain on the left, as the schematic writes it, unless layout.py names it in FLIPS, which puts its source on the left. A flip never adds a break, and a flip of a device that no row holds is refused.
- Each device's diffusion has the device's own width, with its bottom edge (nmos) or top edge (pmos) on the row's line. Where a wider device meets a narrower one, the wider diffusion ends Gat.d from the narrower device's gate. Every diffusion contact sits within the row's narrowest device, so a width is limited by the rows and the rule deck alone: at least one contact with its Cnt.c enclosure (0.30 um), at most 0.96 um (nmos, NW.d from the NWell) and 1.24 um (pmos). The generator refuses GatPoly wiring that comes within Gat.d of any diffusion and a contact on it within Cnt.e, and an output inverter whose input contacts find no room between its fingers and the inputs.
- A device named twice is an output inverter, folded into two fingers of half the schematic's width with its output between them and its supply outside. The extraction merges the fingers back into the schematic's device.
- Where two neighbours share no net, the diffusion breaks. The next gate moves one pitch to the right (two diffusion ends, each wide enough for its contact, with Act.b between them), so the cell widens. The other row keeps its diffusion across the gap, with a contact on both columns. layout.py may also ask for a gap of a given width before a device (GAPS), which breaks both rows there whatever the nets, to make room for wiring.
- Where a gate's nmos and pmos devices have different gate nets, its GatPoly line is cut between the rows. Each piece runs to the furthest GatPoly of its own net on the line, such as a contact pad, and the two pieces must keep Gat.b.
- A net that is no port, drives no gate and lies in one diffusion column, such as the inner node of a series stack, gets no contact. Every other column is contacted, and VSS and VDD columns are strapped to their rails.

The wiring finds every position by net. A track joins the diffusion columns of a net in one row, the output inverter's input is taken from the columns of its gate net to contacts moved off its gate, and an input's pin bar stands on the first gate line that carries the input. Every shape is drawn on its net, and the generator stops the build with names where the committed order or wiring cannot hold the schematic:

| Case | The message names |
|---|---|
| a schematic device in no row, or a row device that the schematic does not have | the device |
| a device whose type belongs to the other row, or whose body is not its row's supply | the device and the rows |
| m or ng other than 1, a gate length other than Gat.a, a device narrower than a contact, inverter fingers off the 5 nm grid, devices too wide for the rows, an output inverter whose input contacts find no room between the rows | the device or row and the limit |
| GatPoly wiring within Gat.d of the diffusion, or a contact on it within Cnt.e | the net and the place |
| a gap before a device that no row holds, or before a row's first device | the device |
| a probe on a port, on a net that the schematic does not have, or on one net twice | the net |
| a wiring step that names a net where no gate or diffusion carries it | the net |
| shapes of two nets that touch on GatPoly, Cont or Metal1 | both nets and the place |
| a net whose shapes leave a terminal (a contacted diffusion column, a gate piece or its pin) apart from the rest | the net and the terminals of each piece |
| a cut gate line whose pieces come closer than Gat.b | both devices and their gate nets |
| a signal port with no pin or two, or a pin that is no port | the port |

A probe is a label on an inner net that a bench reads or strikes, such as QB of esmaj_atmrst_1. It lies on the net's Metal1 in the top cell, on Metal1.text with no pin shape under it, so that LVS and the LEF take it for a net name and not for a port, and a bench reaches the net in any build, a fault build too. esmaj.views.lef leaves out a label that names an inner net of the schematic on no pin shape, and refuses any other label that is no port.

These are the generator's own checks on its drawing, made in well under a second. DRC and LVS of every layout are signoff's.

A schematic change that only moves nets among the committed terminals, or breaks a diffusion, needs nothing else. A change that needs a route which the committed wiring does not hold, such as a gate tied to a rail through a cut gate line, changes layout.py too. tests/test_generator.py applies three such patches to copies of the project, rebuilds the patched cell alone and requires `signoff run --only lvs` to pass on the copy:

| Patch (tests/cases/generator) | Schematic change | Wiring added |
|---|---|---|
| atmr_mn1_gate_vss | MN1's gate of esmaj_atmr_1 tied to VSS | a contact beside the cut gate piece, joined to the next VSS column; QB's first column taken up to the pmos side; A's contact beside its piece and B's moved up, clear of it |
| atmr_open_input | the gate of MN2 and MP2 of esmaj_atmr_1 on a new net NB that nothing drives | B's pin bar over the NB gate line, with no contact |
| cel2_feedback_gate_qb | the gate of MP5 of esmaj_cel2_1 moved from Q to QB | a contact beside the cut gate's QB piece, under the pmos row, joined to QB's high track |

The same test applies the fault patch tests/faults/atmrst_feedback_cut.patch, which moves MN6's terminal off N1 of esmaj_atmrst_1 onto a net of its own, and requires LVS of the rebuilt cell to pass. It changes the schematic alone: the generator draws MN6's side on the new net uncontacted, as an inner node, and N1's join keeps only the stacks' column. The test also draws esmaj_atmr_1 with MN3's source on a net of its own from the committed wiring alone: the nmos diffusion breaks before the inverter, the cell widens from 7 to 8 sites, and LVS passes. With the schematic change alone, each of the three patches' cases is refused by name (net VSS drawn in two pieces, no gate carries B, net QB drawn in two pieces).

A random mutant of the wiring is drawn or refused in the same way. One mutant of each earlier unjudged class was run on each cell in a copy of the project (2026-12-20: `make -j3 lef lib verilog`, then `signoff run signoff/esmaj.toml` on the committed views), with the committed layout.py:

| Cell | Mutant | Outcome |
|---|---|---|
| esmaj_atmr_1 | MN1's gate tied to VSS | refused by name: net VSS is drawn in 2 pieces (the gate of MN1; ...) |
| esmaj_atmr_1 | MN2 turned into sg13_lv_pmos, body left on VSS | refused by name: MN2 is a pmos device in the nmos row |
| esmaj_atmr_1 | MN2's source moved from VSS to QB | drawn, LVS and DRC clean; caught by logic at slow_1p08V_125C (A=1 B=1 C=0 gave 0.440 V for 1) and by margin_atmr_1 (-139.7 mV against 50 mV); esmaj.char stops on it |
| esmaj_cel2_1 | MN1's gate tied to VSS | refused by name: net VSS is drawn in 2 pieces (the gate of MN1; ...) |
| esmaj_cel2_1 | MN5 turned into sg13_lv_pmos, body left on VSS | refused by name: MN5 is a pmos device in the nmos row |
| esmaj_cel2_1 | MN2's source moved from N1 to VSS | drawn with a diffusion break (10 sites), LVS and DRC clean; caught by logic at both corners (A=0 B=0, then B=1, gave 1.200 V for 0); esmaj.char stops on it |

Two other source moves of esmaj_cel2_1 were refused by name (MN3's drain moved to QB: Metal1 of N2 and QB would touch; MP4's source moved to P1: net P1 is drawn in 2 pieces). No case survived. Because esmaj.char stops on both drawn mutants, no library could be characterised again from them, so whether a library rebuilt from such a mutant would pass was not run.

The rows of the three cells, as the generators build them from the schematics:

| Cell | nmos row | Between the rows |
|---|---|---|
| esmaj_atmr_1 | QB -A- VSS -B- QB -C- VSS -QB- X -QB- VSS | a Metal1 bar 0.26 um wide over each input's contact, X widened beside its column, QB's two tracks strapped beside the inverter's gate |
| esmaj_cel2_1 | N2 -B- VSS -A- N2 -Q- QB -B- N1 -A- VSS -QB- Q -QB- VSS | Q, A and B on tracks of their own, Q to its feedback gate, each input widened where no other track runs beside it |
| esmaj_atmrst_1 | QB -A- VSS -B- QB -C- VSS, gap, VSS -QB- N1 -QB- X, gap, N1 -X- VDD | QB on the lowest and highest tracks and a strap in the first gap, on GatPoly to the Schmitt trigger's gates; X on a GatPoly line in the second gap; N1, P1 and MP6's VSS on tracks of their own; MN6's VDD past the last column to the rail |

| esmaj_atmrl_1 | Q -QB- VSS -N1- QB, gap, NB1 -N1- VSS -NB1- FN1 -GATEB1- N1 -GATE- DD1, gap, DD1 -DB1- VSS, gap, DB1 -D- VSS -GATE- GATEB1 for the final inverter and latch 1, then latches 2 and 3 mirrored | see below |

The pmos rows are the same with P2, P1 and VDD (esmaj_atmrst_1: with VDD, P1 and VSS). The inverter's input reaches its gate on two Metal1 tracks, one beside each row, through contacts moved off the gate so that they keep M1.b from the output wire. The pitch before the inverter is widened to 0.53 um so that those contacts keep Gat.b from the gate on their left.

### esmaj_atmrst_1

The Schmitt trigger needs four connections across the band between the rows: QB (its nmos and pmos columns meet on Metal1, because QB is ratioed), X (the output's nmos and pmos drains), and the feedback devices' supplies, VDD at MN6 in the nmos row and VSS at MP6 in the pmos row. On Metal1 alone each of them is a wall across the band, and the inner nodes N1 and P1, each on three devices, must cross one of them. The generator therefore takes two of them partly on GatPoly:

- QB's Metal1 strap stands in the first gap, and a GatPoly line runs from its contact under the VSS that comes back from MP6 to the gates of MN4, MP4, MN5 and MP5. The gates draw no current, so the contention current of QB stays on Metal1.
- X's drains are joined by a GatPoly line in the second gap, contacted at both rows and in the middle, where the X pin lies between the VSS and P1 tracks. N1, P1 and MP6's VSS cross X over that line. The output current runs from each drain to the pin through about 1.1 um (nmos side) or 1.4 um (pmos side) of 0.13 um GatPoly and two contacts. At the kit's 7 ohm per square of silicided GatPoly (its rsil model) and 15 ohm per contact (its Magic extraction table), that is some 90 and 105 ohm, which adds about 1 ps on a 10 fF load. The extraction that signoff simulates keeps capacitance only and does not hold this resistance.
- MN6 and MP6 share the X gate at the right end, so their VDD and VSS columns meet there. MP6's VSS runs left on its own track to the nmos stack's VSS column, and MN6's VDD leaves the last column to the right and rises to the rail, which widens the cell by one site.

QB is probed in the first gap. The cell is 11 sites wide against the ATMR voter's 7.

### esmaj_atmrl_1

The latch has 50 devices in 25 columns. The final inverter stands at the left end and shares its VSS and VDD columns with the first latch's output inverter. The first latch reads, from the left, its output inverter, loop inverter, clocked stack, input buffer and GATEB inverter, and the second and third latches are mirrored, so that the second latch's output inverter meets the third latch's GATEB inverter across a gap.

Each latch keeps its clocked stack in one piece of diffusion in each row, MNK -FN- MNF -N- MNT and MPK -FP- MPF -N- MPT. MNF and MPF therefore share a gate line that is cut between the rows, with GATEB below and GATE above, and MNT and MPT share another, with GATE below and GATEB above. These two lines in each latch are the cell's only cut gate lines. Every other column pairs an nmos and a pmos device on one gate net, and the input buffer pairs MNIk with MPIk on D and MNJk with MPJk on DBk. FLIPS turns MNJ and MPJ of the mirrored latches so that DD faces the clocked stack, and MNO2, MPO2, MNL3, MPL3, MNO3 and MPO3 so that QB and NB face away from the clocked stack. The pmos row of the first latch reads QB, gap, NB1 -N1- VDD -NB1- FP1 -GATE- N1 -GATEB1- DD1, gap, DD1 -DB1- VDD, gap, DB1 -D- VDD -GATE- GATEB1.

The tracks between the rows are at 1.06, 1.40, 1.74, 2.08, 2.42 and 2.76 um. QB runs on 1.74 um and GATE on 2.08 um along the cell, and D on 2.42 um from the first I gate to the last. Most nets cross from row to row on GatPoly:

- DDk crosses its gap on both contact rows, from MNTk and MPTk to MNJk and MPJk, and from row to row on a jumper in the gap. It has no Metal1 between the rows.
- DBk runs on both contact rows to a jumper in the gap beside MNIk and MPIk, and from the jumper on a GatPoly bar into the J gate, midway between MNJk's and MPJk's diffusion. The J gate has no contact.
- GATEBk leaves its inverter on 1.40 um to a contact on MNF's gate piece, and on 2.76 um to a jumper in the DD gap, whose bar reaches MPT's gate piece just clear of MPT's diffusion. In the first and third latches GATEB steps down to the D track at the DD jumper, because D does not run there.
- QB of the first two latches crosses on a jumper in the gap beside each output inverter, and QB of the third on a Metal1 strap at the right end, past which nothing runs. The final inverter's contact stands right of its gate, clear of the Q strap.

D and GATE run past the second latch's clocked stack only. There N takes the tracks at 1.06 and 2.76 um, NB crosses on a jumper in the gap before MNO2 and reaches the K gate on 1.40 um, and N reaches O2's gate from the highest track through a contact in the same gap and a bar below MPO2's diffusion, because MPO2 is too wide for a contact on that track. In the first and third latches N takes 1.06 and 2.42 um and crosses on the L gate, and NB crosses on the K gate from its stubs to 1.40 and 2.76 um. A jumper needs a gap of 0.81 um beside a contact of another net. The GATEB and DD jumpers need 1.135 um, and 1.20 um in the second latch, where a pad on the highest track faces a pad on the pmos contact row. The NB jumper and N's contact need 1.20 um for the same reason.

A via needs more Metal1 than a 0.16 um track, so GATE and D each have a pad 0.95 um by 0.50 um over a free track. GATE's pad lies over the D track beside the first latch's J gate, where D has not begun, and D's pad over the N track beyond the second latch's N contact. Each pad runs beside another track for less than 1 um, because a longer run beside a line wider than 0.15 um needs the 0.22 um space of M1.e. D and GATE are named once each in layout.py (INPUT and CLOCK), so that the fault patch tests/faults/atmrl_d_gate_swap.patch, which swaps D and GATE on the devices' gates, exchanges the two names there too. N1 to N3, NB1 to NB3, GATEB1 to GATEB3, DB1 to DB3, DD1 to DD3 and QB are probed for the benches, DB and DD on their wires along the nmos contact row.

These signal paths run on GatPoly, which the capacitance-only extraction that signoff simulates does not hold. Each estimate takes 7 ohm per square of 0.13 um GatPoly (the kit's rsil model) and 15 ohm per contact (its Magic extraction table).

| Net | GatPoly between | Length | Estimate |
|---|---|---|---|
| QB | the QB track and the nmos and pmos sides of MNO1 and MPO1, and of MNO2 and MPO2 | 1.11 and 1.41 um | 90 and 105 ohm |
| DDk | the nmos side (MNJk, MNTk) and the pmos side (MPJk, MPTk) | 2.52 um | 165 ohm |
| Nk | the nmos and pmos sides of the clocked stack, on the L gate of the first and third latches and through O2's gate in the second | 1.36 and 2.3 um | 105 and 155 ohm |
| NB2 | the outputs of MNL2 and MPL2 | 2.52 um | 165 ohm |
| DBk | the outputs of MNIk and MPIk and the J gate | 1.77 and 2.15 um | 110 and 130 ohm |
| GATEBk | the jumper's high contact and MPT's gate piece | about 0.8 um | 60 ohm |

Only QB carries a steady current. The 130 uA of one latch against two (doc/sizing.md) crosses at most some 105 ohm of jumper, which moves QB by at most 14 mV, well inside the contention margin. The other paths carry only the current that charges a gate or evens out a node's two sides while it switches, a few femtofarads through at most 165 ohm, which adds about 1 ps at most.

The cell is 48 sites wide (23.04 um), against 17 sites (8.16 um) for the kit's sg13g2_dlhq_1. Three kit latches with the NAND voter of three sg13g2_nand2_1 and one sg13g2_nand3_1, the TMR baseline of the comparison study, take 68 sites. With every other device at the schematic's width, the layout draws the voter input nmos (MNO1 to MNO3) from 0.30 to 0.36 um, because O2's contact on the lowest track must keep Gat.d and Cnt.e from MNO2's diffusion, and the voter input pmos from 0.30 to 0.66 um, because the contacts of O1 and O3 on the 2.42 um track must do the same from MPO's diffusion. It draws the output nmos (MNQ) from 0.30 to 0.96 um and the output pmos (MPQ) from 0.30 to 1.24 um, the limits of the rows (esmaj.sizing.drawable(), 10 nm steps). The chosen input nmos of 0.36 um lies at its limit. MNJk and MPJk stand between two gaps and have no contact on their gate, so the layout draws them at any width up to the rows' 0.96 and 1.24 um, which the schematic takes. It draws MNIk from 0.30 to 0.96 um and MPIk from 0.30 to 0.66 um, because D's GatPoly must keep Gat.d from a wider MPIk. The chosen MPIk of 0.66 um lies at that limit (tests/test_generator.py draws each buffer device at its limit and refuses it 10 nm past). Drawing the cell takes 0.1 s.

## Pin access

`make pin-access` (python -m esmaj.pin_access) places every cell between sg13g2_inv_1 and sg13g2_nand2_1 in OpenROAD, on the ihp-sg13g2 platform's technology LEF and tracks, in both orientations of both row flips and at all seven site offsets against the 0.42 um Metal2 pitch, and counts the access points that `pin_access` finds on each signal pin. Every pin must have at least two in every placement. OpenROAD stops looking once a pin has three, so three means three or more. On the layouts above, at the sizes of doc/sizing.md, every signal pin of the four cells has three or more in all 112 placements, A and B of esmaj_atmrst_1 have four, and D and GATE of esmaj_atmrl_1 have six and four (`python -m esmaj.pin_access`, the command of `make pin-access`, 844 s on one core while other runs shared the machine).

## Antenna data

The LEF gives ANTENNAGATEAREA with ANTENNAMODEL OXIDE1 on each input and ANTENNADIFFAREA on each output, on Metal1, as the kit's LEF does. esmaj.views.lef measures them from the layout: the gate area is the GatPoly over Activ that the pin's net reaches, and the diffusion area is the Activ, less the gates, of the source and drain regions that the net contacts. The same measurement gives every figure of the kit's LEF from the kit's GDS.

## lclayout trial

`make lclayout-trial` (python -m esmaj.trial) wrote this section on 2026-12-20 at 12:48 UTC. The target writes the section again on each run, and it is not part of CI.

The trial lays out each library cell with lclayout 0.0.18 in a copy of the cell folder under build/lclayout_trial, without the generator. A cell with no committed positions is first placed by the lclayout placer, which routes up to 5 placement candidates with at most 120 iterations each. It keeps the first candidate that settles, and it stops early when the placer has no further candidate. The positions are then routed with at most 120 iterations. The voter positions committed in tests/cases/lclayout/esmaj_atmr_1 are tried as one more case, with the schematic that they were placed for and inputs A and B swapped on the gates.

Only the lclayout warning "reached maximum iterations" counts as lclayout not serving a case. Any other exception or exit fails the target and leaves this section unchanged. A layout that settles is judged by `signoff run --only drc,lvs` (the kit's DRC deck, and LVS against the schematic) on a separate configuration beside the layout, with a LEF written by esmaj.views.lef.

| Case | Positions | Placement | Routing | Layout |
|---|---|---|---|---|
| esmaj_atmr_1 | placed by lclayout | did not settle: reached maximum iterations with all 5 candidates (120 iterations each, 721 s) | not run | not judged, because lclayout did not settle it |
| esmaj_atmrst_1 | placed by lclayout | did not settle: reached maximum iterations with all 5 candidates (120 iterations each, 1471 s) | not run | not judged, because lclayout did not settle it |
| esmaj_cel2_1 | placed by lclayout | did not settle: reached maximum iterations with the only candidate that the placer gave (120 iterations, 264 s) | not run | not judged, because lclayout did not settle it |
| esmaj_atmr_1 with inputs A and B swapped | committed (tests/cases/lclayout/esmaj_atmr_1/placement.json) | not run | did not settle: reached maximum iterations (120 iterations, 198 s) | not judged, because lclayout did not settle it |

The times are wall-clock times of this run, with 3 cases at a time. Each case has a folder under build/lclayout_trial with the lclayout logs, and with the layout and the signoff report where the case settles.
