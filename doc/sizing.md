# Sizing of the voters, the latch and the C-element

## Overview

The ATMR voter esmaj_atmr_1 works by contention. When one input is wrong, two input inverters fight the third at the shared node QB, and QB settles at a ratioed level that the output inverter must read on the correct side of its switching point. The contention margin is the least distance between such a level and the switching point, taken on the side that the level must not cross. It is negative when the level crosses. The project requires at least 50 mV at every one of 45 conditions, which are the process corners tt, ss, ff, sf and fs, the supplies 1.08, 1.20 and 1.32 V, and the temperatures -40, 25 and 125 C.

The same contention sets the voter's speed. When X falls, QB must rise through two input pmos against the one input nmos that is still on, and when X rises, QB falls through two nmos against one pmos. The p to n ratio of the input inverters therefore trades the two edges against each other, and it also sets the high and low contention levels.

The sizing sweep (`python -m esmaj.sizing`) measures the margin at all 45 conditions. Its exploration mode measures it for a grid of candidate widths, measures the delays of every candidate that reaches the sweep's margin target, and picks the sizes written into the schematics.

The voter esmaj_atmrst_1 has the same input inverters, but a six-transistor Schmitt trigger reads QB in place of the output inverter. Two series nmos (MN4 and MN5) and two series pmos (MP4 and MP5) are gated by QB, and the feedback devices MN6 and MP6, gated by X, pull the inner nodes N1 and P1 towards the opposite rail. The output therefore switches at two points. X falls when a rising QB passes the upper switching point, and rises when a falling QB passes the lower one. The hysteresis is the upper point less the lower one, and it must be at least 50 mV at every one of the 45 conditions. When two inputs turn against the third, X must switch from the opposite state, so the worst low level of QB must lie below the lower point and the worst high level above the upper point. The contention margin of esmaj_atmrst_1 is therefore min(lower point - worst low level, worst high level - upper point). Hysteresis moves both points towards the contention levels, so it can cost margin.

The static C-element esmaj_cel2_1 is fully complementary, so QB is never ratioed. For this cell the sweep reports the level of QB in every input state and in both stored states where the inputs differ, against the switching point of the output inverter. Every level must sit at a rail, so the margin shows where the switching point lies and that no state loses its value. A stored state that is lost shows as a negative margin. The figure is printed as `margin_mv`, because it is not a contention margin.

## Chosen sizes

Every device of the schematics is a single-finger sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um. The layouts of esmaj_atmr_1 and esmaj_cel2_1 draw each output inverter as two fingers of half the width each, which the extraction merges back into the schematic's devices (doc/layout.md).

| Cell | Devices | Stage | nmos W (um) | pmos W (um) |
|---|---|---|---|---|
| esmaj_atmr_1 | MN1 to MN3, MP1 to MP3 | input inverters | 0.32 | 0.56 |
| esmaj_atmr_1 | MN4, MP4 | output inverter | 0.74 | 1.12 |
| esmaj_cel2_1 | MN1 to MN5, MP1 to MP5 | series stacks and Q-gated stacks | 0.34 | 0.56 |
| esmaj_cel2_1 | MN6, MP6 | output inverter | 0.74 | 1.12 |
| esmaj_atmrst_1 | MN1 to MN3, MP1 to MP3 | input inverters | 0.48 | 0.80 |
| esmaj_atmrst_1 | MN4, MN5, MP4, MP5 | series devices of the Schmitt trigger | 0.90 | 1.24 |
| esmaj_atmrst_1 | MN6, MP6 | feedback devices of the Schmitt trigger | 0.30 | 0.30 |

The exploration picks, among the candidates whose worst margin over the 45 conditions reaches 140 mV, the one with the least worst delay at ss, 1.08 V and 125 C. Equal delays go to the least input gate width (input nmos plus input pmos), and then to the larger margin. The target of 140 mV is the sweep's own and stands well above the specification's 50 mV, to leave room for mismatch, which the 45 conditions do not cover.

Two limits bound the grid of esmaj_atmr_1 and esmaj_cel2_1. The output inverter stays within the pmos and nmos widths of sg13g2_inv_1 (1.12 and 0.74 um), so that each _1 cell drives its output like the kit's _1 cells. The generators draw each input device no wider than one finger of the output inverter, because both stand on one diffusion strip, so an input nmos can be at most 0.37 um and an input pmos at most 0.56 um. The exploration leaves out the candidates past that limit and says how many it left out. Widths inside these limits do not change a cell's area.

The picks of esmaj_atmr_1 and esmaj_cel2_1 sit at the pmos limit. For esmaj_atmr_1 the worst delay at ss falls as the input pmos widens, until the rising edge, where QB falls against one wider pmos, becomes the slower one. The rows below are from the exploration run of esmaj_atmr_1 named under Usage, with an input nmos of 0.30 um and the output inverter at 0.74 and 1.12 um.

| Input pmos W (um) | Worst margin (mV) | Worst delay at tt (ps) | Worst delay at ss (ps) |
|---|---|---|---|
| 0.44 | 191.9 | 152.8 | 211.2 |
| 0.48 | 240.9 | 134.6 | 187.5 |
| 0.52 | 278.0 | 121.4 | 170.2 |
| 0.54 | 293.4 | 116.3 | 174.7 |
| 0.56 | 307.0 | 111.5 | 180.9 |

With an input nmos of 0.32 um the balance moves to the pmos limit, which gives the pick (168.9 ps at ss). For esmaj_cel2_1 the stack widths do not move QB's levels, and the delay falls as the stack pmos widens, because Q falls only after QB rises through two pmos in series. The output nmos is at the top of its band in both cells, because the switching point of the output inverter sits above mid-rail and a wider nmos moves it towards the middle.

For esmaj_atmrst_1 a candidate must also have at least 50 mV of hysteresis at every one of the 45 conditions. Among those, the pick follows the same rule of the least worst delay at ss. Both series nmos share one width, and so do both series pmos.

In place of the finger rule above, the grid of esmaj_atmrst_1 is bounded by what its layout can draw. These limits depend on several widths at once, so esmaj.sizing.drawable() draws each candidate in memory with the cell's own generator (cells/esmaj_atmrst_1/layout.py, through esmaj.generator). The exploration leaves out every candidate that the generator refuses and says how many, so that every pick can be laid out. With every other device at 0.30 um, the input nmos can be at most 0.66 um wide, because Gat.d binds it under its pin contact. Every other role is bound by its row, at 0.96 um for an nmos (by NW.d from the NWell) and at 1.24 um for a pmos. The contact rows sit in the narrowest device of each row, and the cell's Metal1 tracks must fit between the rows, so the narrowest nmos and the narrowest pmos can be at most 1.16 um wide together. Every grid must lie within 0.30 to 0.96 um for an nmos and 0.30 to 1.24 um for a pmos (esmaj.sizing.SCHMITT_BANDS).

tests/test_delay.py::test_schmitt_drawable_just_past_each_limit draws the cell with each role at its widest width and every other device at 0.30 um, and requires the generator to refuse the cell 10 nm past that width and at 0.29 um. tests/test_delay.py::test_schmitt_drawable_holds_the_tracks_between_the_rows requires feedback devices of 0.58 um each to be drawn, and 0.59 and 0.58 um, or 0.58 and 0.59 um, to be refused, with every other device wider. A change of the generator that moves a limit therefore fails these tests. Note that the limits interact. The second exploration of esmaj_atmrst_1 named under Usage left out 36 of its 432 candidates, each with the series pmos at 1.24 um, the feedback nmos at 0.36 um and an input nmos of 0.36 or 0.40 um, for which the generator reports that the GatPoly of QB comes within Gat.d of the diffusion.

The pick of esmaj_atmrst_1 has both feedback devices at the least width and the series pmos at the top of its band. Even at the least feedback widths the pick has 119.4 mV of hysteresis (ff, 1.08 V, 125 C), far above the 50 mV floor. The rows below are from the last exploration run of esmaj_atmrst_1 named under Usage, and each changes one width of the pick. Delays are measured only for candidates that reach the target.

| Input nmos | Input pmos | Series nmos | Series pmos | Feedback nmos | Feedback pmos | Worst margin (mV) | Least hysteresis (mV) | Worst delay at tt (ps) | Worst delay at ss (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.48 | 0.80 | 0.90 | 1.24 | 0.30 | 0.30 | 155.0 | 119.4 | 261.3 | 356.0 |
| 0.40 | 0.80 | 0.90 | 1.24 | 0.30 | 0.30 | 204.8 | 119.4 | 257.4 | 435.7 |
| 0.44 | 0.80 | 0.90 | 1.24 | 0.30 | 0.30 | 191.9 | 119.4 | 229.2 | 377.1 |
| 0.48 | 0.70 | 0.90 | 1.24 | 0.30 | 0.30 | 85.1 | 119.4 | not measured | not measured |
| 0.48 | 0.90 | 0.90 | 1.24 | 0.30 | 0.30 | 201.5 | 119.4 | 231.3 | 380.5 |
| 0.48 | 0.80 | 0.80 | 1.24 | 0.30 | 0.30 | 145.0 | 119.6 | 288.3 | 391.3 |

The widths are in um. A narrower input nmos of 0.44 um or a wider input pmos of 0.90 um is about 30 ps faster at tt and gives more margin, but it is 21.1 ps (nmos) or 24.5 ps (pmos) slower at ss. The series nmos of 0.80 um is slower at both corners, by 27.0 ps at tt and 35.3 ps at ss. The margin changes steeply with the input widths near the pick, and an input pmos of 0.70 um misses the 140 mV target with 85.1 mV. Note that the pick's input nmos of 0.48 um and series nmos of 0.90 um are the widest of that run's grids, so wider ones were not measured.

The last run held the series pmos and the feedback devices at the pick's widths. They were varied in the run before, around its pick of 0.40 and 0.70 um (input), 0.80 and 1.24 um (series) and 0.30 um (feedback), which was 369.4 ps at ss. There a narrower series pmos was slower at ss, at 380.0 ps (1.15 um), 401.5 ps (1.05 um) and 429.0 ps (0.95 um), and a feedback pmos of 0.36 um was 2.3 ps slower. A feedback nmos of 0.36 um was among the candidates that the generator does not draw.

## Results

The table below compares the sizes before this sizing (input or stack devices of 0.30 and 0.42 um in esmaj_atmr_1, and 0.30 and 0.30 um in esmaj_cel2_1) with the chosen ones. Every figure is from the netlists that `signoff extract` writes, at tt, 1.20 V and 25 C unless an ss figure is named, with a load of four extracted sg13g2_inv_1 inputs and 60 ps input ramps (10 to 90%). The NAND TMR voter is three sg13g2_nand2_1 into one sg13g2_nand3_1, extracted the same way and measured on the same bench. The figures before the change are from the layouts of the previous commit, extracted and measured with the same commands. esmaj_atmrst_1 is given at its chosen sizes only.

| Figure | esmaj_atmr_1 before | esmaj_atmr_1 after | esmaj_atmrst_1 | NAND TMR voter | esmaj_cel2_1 before | esmaj_cel2_1 after |
|---|---|---|---|---|---|---|
| Worst delay at tt (ps) | 167.5 | 118.4 | 234.9 | 146.0 | 257.5 | 180.6 |
| Worst delay at ss (ps) | 240.4 | 172.0 | 325.9 | 222.7 | 410.8 | 280.5 |
| Least margin over 45 conditions (mV) | 162.5 | 286.4 | 155.0 (fs, 1.08 V, 25 C) | no contention | 491.9 | 491.9 |
| Least hysteresis over 45 conditions (mV) | none | none | 119.4 (ff, 1.08 V, 125 C) | none | none | none |
| Hysteresis at tt, 1.20 V, 25 C (mV) | none | none | 179.9 | none | none | none |
| Hysteresis at ss, 1.08 V, 125 C (mV) | none | none | 159.9 | none | none | none |
| Input capacitance (fF) | 2.03 | 2.22 | 2.67 | 5.73 | 3.25 | 3.89 |
| Static current with one input wrong (uA) | 109.6 | 118.2 | 175.3 | 0.03 | 0.02 | 0.02 |
| Area (um2) | 12.701 | 12.701 | 19.958 | 30.845 | 16.330 | 16.330 |

The worst arc of esmaj_atmr_1 is X falling after C with A low and B high, in both sizes. After the change the voter is 19% faster than the NAND TMR voter at tt and 23% faster at ss, with 39% of its input capacitance and 41% of its area. The cost is the static current while one input is wrong, which the NAND voter does not draw. The worst arc of esmaj_cel2_1 is Q falling after its last input, and it is 30% faster at tt.

The worst arc of the extracted esmaj_atmrst_1 is X falling after C, with A and B at opposite levels, at both corners. It is 2.0 times slower than esmaj_atmr_1 at tt and 1.9 times at ss, and 1.6 times slower than the NAND TMR voter at tt and 1.5 times at ss, with 47% of the NAND voter's input capacitance and 65% of its area. Its margin and hysteresis are those of its schematic at every one of the 45 conditions, because a DC sweep does not see the capacitance that the extraction adds.

The figures come from these commands after `make layout`:

| Figures | Command |
|---|---|
| delays, input capacitance and static current | `make delay`, which runs `signoff extract signoff/esmaj.toml esmaj_atmr_1 esmaj_cel2_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand3_1` and then `python -m esmaj.sizing --delay` on each extracted cell and with `--baseline` |
| margin | `python -m esmaj.sizing --cell CELL --netlist build/extracted/CELL.spice --jobs 2` |
| area | `signoff run signoff/esmaj.toml` (figure CELL.area_um2), and for the NAND voter the kit LEF's sizes, (3 x 1.92 + 2.40) x 3.78 um |

The column of esmaj_atmrst_1 comes from build/extracted/esmaj_atmrst_1.spice and build/extracted/sg13g2_inv_1.spice as `make extract` wrote them, with these commands:

| Figures | Command |
|---|---|
| delays, input capacitance and static current | `python -m esmaj.sizing --cell esmaj_atmrst_1 --delay --netlist build/extracted/esmaj_atmrst_1.spice --kit-netlist build/extracted/sg13g2_inv_1.spice --jobs 3` |
| margin and hysteresis | `python -m esmaj.sizing --cell esmaj_atmrst_1 --netlist build/extracted/esmaj_atmrst_1.spice --jobs 3` |
| area | the cell boundary (layer 189/4) of build/gds/esmaj_atmrst_1.gds, 5.28 x 3.78 um, read with KLayout |

On the schematics, with the kit's CDL of sg13g2_inv_1 as the load (`make sizing`), the chosen sizes give worst delays of 118.2 ps at tt and 168.9 ps at ss for esmaj_atmr_1, and 180.4 ps and 273.6 ps for esmaj_cel2_1. The least margins on the schematics are 285.1 mV at fs, 1.08 V and 25 C for esmaj_atmr_1 and 496.0 mV at sf, 1.08 V and 125 C for esmaj_cel2_1. The NAND TMR voter built from the kit's CDL gives 167.5 ps at tt, slower than its extracted form, because the CDL gives no junction areas.

The figures of esmaj_atmrst_1 below are from its schematic, beside the schematic figures of esmaj_atmr_1 and of the NAND TMR voter built from the kit's CDL, on the same bench with the kit's CDL of sg13g2_inv_1 as the load.

| Figure | esmaj_atmrst_1 | esmaj_atmr_1 | NAND TMR voter |
|---|---|---|---|
| Worst delay at tt (ps) | 261.3 | 118.2 | 167.5 |
| Worst delay at ss (ps) | 356.0 | 168.9 | 255.0 |
| Least margin over 45 conditions (mV) | 155.0 (fs, 1.08 V, 25 C) | 285.1 (fs, 1.08 V, 25 C) | no contention |
| Least hysteresis over 45 conditions (mV) | 119.4 (ff, 1.08 V, 125 C) | none | none |
| Hysteresis at tt, 1.20 V, 25 C (mV) | 179.9 | none | none |
| Hysteresis at ss, 1.08 V, 125 C (mV) | 159.9 | none | none |
| Input capacitance at tt (fF) | 2.28 | 1.56 | 6.62 |
| Static current with one input wrong at tt (uA) | 175.3 | 118.2 | 0.05 |

The figures come from these commands on the schematics, each with `--jobs 3`:

| Figures | Command |
|---|---|
| delays, input capacitance and static current | `python -m esmaj.sizing --cell esmaj_atmrst_1 --delay`, `python -m esmaj.sizing --cell esmaj_atmr_1 --delay` and `python -m esmaj.sizing --delay --baseline` |
| margin and hysteresis | `python -m esmaj.sizing --cell esmaj_atmrst_1` and `python -m esmaj.sizing --cell esmaj_atmr_1` |

The slowest arc of esmaj_atmrst_1 is X falling at both corners, and on the schematic every input gives the same delay. The Schmitt trigger costs speed. On the schematic the cell is 2.2 times slower than esmaj_atmr_1 at tt and 2.1 times at ss, and 1.6 times slower than the NAND TMR voter at tt and 1.4 times at ss. The exploration's own delay run, a transient shared with up to seven other candidates, gave the same 261.3 ps at tt and 356.0 ps at ss for the pick. The extracted cell is faster than its schematic, by 10% at tt and 8% at ss.

The hysteresis figures above are the sweep's, in 10 mV steps (see How the sweep measures). benches/hysteresis.py, which resolves the switching points to about 1 mV, gives 185.5 mV at tt and 163.7 mV at ss on both the schematic and the extracted netlist (doc/hysteresis.md).

## The ATMR latch esmaj_atmrl_1

The latch esmaj_atmrl_1 votes by the same contention as esmaj_atmr_1. Each of its three latches has an output inverter (MNO1 to MNO3 and MPO1 to MPO3) that reads the storage node N1 to N3 and drives the shared node QB, and the output inverter MNQ and MPQ reads QB and drives Q. When one latch holds the other value than the two others, QB settles at a ratioed level that MNQ and MPQ must read on the correct side of their switching point. The contention margin is defined as for the voters, and benches/margin.py prints it as `contention_mv` (figure margin_atmrl_1.contention_mv, at least 50 mV at every one of the 45 conditions).

### How the latch is swept

The sweep holds the latch closed (GATE low) in six states, one latch against the two others, each way. D is held at the level of the wrong latch, so that the transmission gates of the two other latches leak against their stored value. D and GATE are shared by the three latches, so the stored values cannot be written through the pins. Each storage node of a state's copy is instead tied to its level by a behavioural source, a conductance of 0.1 S (esmaj.delay.CLAMP) whose value falls to nothing as the sweep's ramp rises to VDD. The DC sweep therefore reaches each state by continuation and reads QB at the ramp's end, where no source acts on the cell. A .nodeset alone is not enough, because ngspice drops it when it falls back to gmin stepping, and the latches then settle in any state.

At the ramp's end the sweep also reads N1 to N3 of every copy. A storage node more than 10% of VDD from its level stops the sweep with the state, the condition and the run folder in the message, because the QB of a latch that did not hold is no contention level. The switching point is measured as for the voters, on a copy whose QB is tied to the ramp.

Only the voter is swept. A device whose drain or source is QB belongs to the input stage, MNQ and MPQ form the output stage, and every other device keeps its schematic width. The three input nmos share one width, and so do the three input pmos. The input widths may span the rows (0.30 to 0.96 um for an nmos and 0.30 to 1.24 um for a pmos). The output inverter stays within the widths of sg13g2_inv_1, as in the other _1 cells. The exploration draws every candidate with cells/esmaj_atmrl_1/layout.py through esmaj.sizing.drawable() and leaves out those that the generator refuses. With every other device at the schematic's width, the layout draws an input nmos of at most 0.36 um (doc/layout.md), so the pick's input nmos lies at that limit.

The delay bench runs one transient per corner, with nine slots of 1 ns at tt and 2 ns at ss. Each candidate has four sg13g2_inv_1 loads on Q, and each edge of D and GATE is a 75 ps ramp (60 ps from 10 to 90%).

| Slot | D | GATE | Q | Arc measured at the slot's start |
|---|---|---|---|---|
| 0 | 0 | 1 | 0 | none |
| 1 | 1 | 1 | 1 | D to Q rising (`d rise`) |
| 2 | 0 | 1 | 0 | D to Q falling (`d fall`) |
| 3 | 0 | 0 | 0 | none |
| 4 | 1 | 0 | 0 | none (D changes while the latch holds) |
| 5 | 1 | 1 | 1 | GATE to Q rising (`gate rise`) |
| 6 | 1 | 0 | 1 | none |
| 7 | 0 | 0 | 1 | none (D changes while the latch holds) |
| 8 | 0 | 1 | 0 | GATE to Q falling (`gate fall`) |

Q must be within 10% of its level at the end of every slot, so the run fails when the latch does not hold while D changes. The input capacitance is the larger of the charges that D and GATE draw over their rising slots, divided by VDD. The static current under a fault comes from a separate DC run of each candidate holding with N1 wrong, each way, with the same release of the clamps. Its latches must hold and Q must be right, and the larger supply current is printed.

### Chosen sizes

| Devices | Stage | nmos W (um) | pmos W (um) |
|---|---|---|---|
| MNO1 to MNO3, MPO1 to MPO3 | voter input inverters | 0.36 | 0.50 |
| MNQ, MPQ | output inverter | 0.42 | 1.12 |
| MNI1 to MNI3, MPI1 to MPI3 | first inverter of each input buffer | 0.42 | 0.66 |
| MNJ1 to MNJ3, MPJ1 to MPJ3 | second inverter of each input buffer | 0.96 | 1.24 |

The other 32 devices keep the widths of the schematic. The voter widths follow the rule of the other cells, the least worst delay at ss, 1.08 V and 125 C among the candidates that reach 140 mV at every condition, as the exploration found it before the latches had input buffers. The rows below are from the last exploration run named under Usage, repeated on the schematic with its input buffers at their chosen widths, and each changes one width of the voter. Delays are measured only for candidates that reach the target.

| Input nmos | Input pmos | Output nmos | Output pmos | Worst margin (mV) | Worst delay at tt (ps) | Worst delay at ss (ps) |
|---|---|---|---|---|---|---|
| 0.36 | 0.50 | 0.42 | 1.12 | 141.8 | 190.3 | 292.1 |
| 0.33 | 0.50 | 0.42 | 1.12 | 192.8 | 189.4 | 290.6 |
| 0.39 | 0.50 | 0.42 | 1.12 | 83.6 | not drawn | not drawn |
| 0.36 | 0.46 | 0.42 | 1.12 | 79.4 | not measured | not measured |
| 0.36 | 0.54 | 0.42 | 1.12 | 190.0 | 189.5 | 290.7 |
| 0.36 | 0.50 | 0.36 | 1.12 | 136.1 | not measured | not measured |
| 0.36 | 0.50 | 0.50 | 1.12 | 148.9 | 182.0 | 278.8 |
| 0.36 | 0.50 | 0.42 | 1.00 | 146.6 | 188.7 | 289.5 |

The widths are in um. The margin changes steeply with the p to n ratio of the input inverters, and the input buffers leave it as it was. Every margin in the table is least at fs, 1.08 V and 25 C. For the voter's widths the high side limits it there, with QB at 680.4 mV against a switching point of 538.5 mV. The output nmos of 0.42 um is the narrowest that reaches the target, because a narrower one moves the switching point up towards the high level of QB.

With the input buffers the worst arc is D to Q falling, where Q falls through MNQ. The run therefore picks an output nmos of 0.50 um, the widest of its grid, with 278.8 ps at ss against 292.1 ps and 148.9 mV. The voter keeps the widths that the exploration picked before the latches had input buffers, so the pick rule above no longer gives them, and a wider output nmos was not explored.

### Input buffer of the latch

Each latch takes D through its own two-inverter buffer, MNIk and MPIk into DBk and MNJk and MPJk into DDk, and the transmission gate passes DDk into the storage node. D therefore drives gates alone. Without the buffers D drove the transmission gates and the storage nodes behind them, so the time from GATE to Q depended on what drove D, and OpenSTA's hold was optimistic (doc/characterisation.md, With kit cells on the pins). One buffer for each latch keeps every node with a drain in one latch. A single buffer for all three would be a node that, struck as GATE closes, loads the wrong value into all three latches. The two inversions keep Q = D with the voter on the storage node, where one inverter would need the voter on NBk and one stage more from GATE to Q (the loop form of Voter input of the latch).

The buffer widths follow the voter's rule, the least worst delay at ss, from `python -m esmaj.sizing --cell esmaj_atmrl_1 --delay --netlist COPY` on copies of the schematic with only the buffer widths changed. The layout draws MNIk from 0.30 to 0.96 um, MPIk from 0.30 to 0.66 um and MNJk and MPJk at any width up to the rows' 0.96 and 1.24 um (doc/layout.md).

| MNI, MPI (um) | MNJ, MPJ (um) | D to Q at tt, rising and falling (ps) | GATE to Q at tt, rising and falling (ps) | D to Q at ss, rising and falling (ps) | Worst delay at ss (ps) |
|---|---|---|---|---|---|
| 0.42, 0.66 | 0.96, 1.24 | 180.6, 190.3 | 143.8, 136.0 | 276.5, 292.1 | 292.1 |
| 0.42, 0.66 | 0.86, 1.24 | 178.9, 191.3 | 143.8, 137.0 | 273.3, 294.2 | 294.2 |
| 0.42, 0.66 | 0.74, 1.12 | 178.0, 191.2 | 145.4, 138.5 | 271.8, 294.5 | 294.5 |
| 0.52, 0.66 | 0.96, 1.24 | 174.6, 191.2 | 143.9, 136.0 | 266.1, 293.8 | 293.8 |
| 0.62, 0.66 | 0.96, 1.24 | 170.2, 192.1 | 143.9, 136.0 | 259.0, 295.5 | 295.5 |
| 0.42, 0.56 | 0.96, 1.24 | 179.9, 196.7 | 143.8, 136.0 | 275.2, 301.9 | 301.9 |
| 0.30, 0.42 | 0.74, 1.12 | 185.2, 207.0 | 145.3, 138.4 | 284.6, 319.4 | 319.4 |
| 0.30, 0.42 | 0.42, 0.56 | 192.6, 201.7 | 159.6, 146.9 | 297.4, 314.5 | 314.5 |

The worst arc is D to Q falling in every row, where DB rises through MPIk, so the pick's MPIk lies at its layout limit. A wider second inverter restores DDk faster when GATE opens on a latch that holds the other level, and the storage node shares its charge with DDk. The pick is 2.4 ps faster at ss than MNJ and MPJ of 0.74 and 1.12 um, and 22.4 ps faster than the first inverter at 0.30 and 0.42 um.

### Results

The figures below are from the schematic with the kit's CDL of sg13g2_inv_1 as the load.

| Figure | esmaj_atmrl_1 |
|---|---|
| Least margin over 45 conditions (mV) | 141.8 (fs, 1.08 V, 25 C) |
| Worst delay at tt (ps) | 190.3 (D to Q falling) |
| Worst delay at ss (ps) | 292.1 (D to Q falling) |
| D to Q at tt, rising and falling (ps) | 180.6, 190.3 |
| D to Q at ss, rising and falling (ps) | 276.5, 292.1 |
| GATE to Q at tt, rising and falling (ps) | 143.8, 136.0 |
| GATE to Q at ss, rising and falling (ps) | 217.4, 207.4 |
| Input capacitance at tt (fF) | 8.68 (GATE, the larger of D and GATE) |
| Static current with one latch wrong at tt and ss (uA) | 129.6, 69.3 |

| Figures | Command |
|---|---|
| margin | `python -m esmaj.sizing --cell esmaj_atmrl_1 --jobs 2`, and `benches/margin.py esmaj_atmrl_1` with SIGNOFF_NETLIST=cells/esmaj_atmrl_1/esmaj_atmrl_1.cdl, which printed `contention_mv = 141.8` |
| delays, input capacitance and static current | `python -m esmaj.sizing --cell esmaj_atmrl_1 --delay --jobs 2` |

On the extracted netlist (build/extracted/esmaj_atmrl_1.spice) benches/margin.py printed `contention_mv = 141.8` in 18.0 s, the same least margin at the same condition, because the extraction adds only capacitance, which a DC sweep does not see. The layout labels QB and N1 to N3 with probes, and the bench stops before ngspice runs on a netlist without them. QB's contention current crosses GatPoly jumpers of at most some 105 ohm (doc/layout.md), which the extraction does not hold. At the 130 uA of one latch against two, that moves QB by at most 14 mV, well inside the margin.

### Voter input of the latch

The 400 uA single-node pulse (7 ps rise, 200 ps plateau and 200 ps fall, Stepchenkov et al., Section IV) is an ideal source, so it drives a struck node well past a rail. When that node is a voter gate, one overdriven input inverter can beat the two correct ones. The voter can read either the storage node Nk, as drawn, or the loop inverter's output NBk, which needs one more inverter for Q = D. benches/overdrive.py strikes every node of both forms in both stored values, at tt, 1.20 V and 25 C and at ss, 1.08 V and 125 C, while the latch holds. The latch is written with GATE high, GATE falls at 0.4 ns, D turns to the other level at 0.9 ns and the strike starts at 1.5 ns. The bench makes the loop form from the schematic. It moves the gates of MNO1 to MNO3 and MPO1 to MPO3 to NB1 to NB3, lets MNQ and MPQ drive a new node QN, and adds MNR and MPR, of the widths of MNQ and MPQ, from QN to Q. Each run must find the pulse's charge (121.4 fC) within 1%, and all three latches and Q at the written value before the strike. A strike retains the error when an unstruck latch or Q is wrong at 4.5 ns.

The results on the schematic at the chosen sizes are below. A voter-gate node holds 0 in the storage form when the latch holds 0, and in the loop form when the latch holds 1.

| Form | Struck voter gate | Corner | Peak of the node (V) | Q past VDD/2 | Time past VDD/2 (ps) | Error retained |
|---|---|---|---|---|---|---|
| storage node | Nk holding 0 | tt | 2.145 | by 614.9 mV | 459.8 | no |
| storage node | Nk holding 0 | ss | 1.915 | by 559.1 mV | 522.0 | no |
| storage node | Nk holding 1 | tt | -0.902 | no, 567.1 mV short | 0 | no |
| storage node | Nk holding 1 | ss | -0.780 | no, 187.1 mV short | 0 | no |
| loop output | NBk holding 0 | tt | 2.165 | by 635.6 mV | 417.8 | no |
| loop output | NBk holding 0 | ss | 1.941 | by 580.6 mV | 464.2 | no |
| loop output | NBk holding 1 | tt | -0.951 | no, 595.1 mV short | 0 | no |
| loop output | NBk holding 1 | ss | -0.817 | no, 521.5 mV short | 0 | no |

Each row holds for all three latches. A voter gate pushed above VDD makes Q cross VDD/2 for about the length of the pulse in both forms, 6 of the 12 voter-gate strikes in each. No strike of either form retained an error, and the struck latch flipped in every case. A strike on a node that is no voter gate (NBk in the storage form, Nk in the loop form) left Q at least 537 mV from VDD/2.

The loop form only moves the failing node, because a loop output that holds 0 is overdriven in the same way as a storage node that holds 0. It also costs two devices and a stage. With the widths above it has a worst delay of 242.2 ps at tt and 374.3 ps at ss, against 190.3 and 292.1 ps (`python benches/overdrive.py --delay`, on the delay bench of esmaj.delay). The voter input therefore stays on the storage node.

No input sizing of the storage form holds Q under both strikes. With the output inverter at 0.42 and 1.12 um, a strike above VDD leaves Q right only from an input pmos to nmos ratio of about 2.9 (0.86 and 0.30 um, 418.3 mV short of VDD/2 at tt and 192.7 mV at ss), and a strike below VSS only up to a ratio of about 1.4 (the chosen 0.50 and 0.36 um). At 0.50 and 0.30 um Q already passes VDD/2 at ss. These figures come from `python benches/overdrive.py --form storage --voter-gates-only --input-nmos 0.30 --input-pmos P` with P at 0.50, 0.80 and 0.86 (0.80 um still passes VDD/2 by 163.7 mV at tt). The contention voter is ratioed, so one gate driven past a rail wins against the two others. The hold benches therefore keep the strikes on the voter gates, and a case that fails stays as a listed miss.

The figures come from

```
python benches/overdrive.py --jobs 3
```

which printed `overdrive_storage_crossings = 6` and `overdrive_loop_crossings = 6` and took 96.1 s in its last run with `--jobs 2`. On the extracted cell, `python benches/overdrive.py --netlist build/extracted/esmaj_atmrl_1.spice --form storage --jobs 2` (47.2 s) gave the same count: Q crossed VDD/2 in 6 of the 12 voter-gate strikes, for at most 590.2 ps, with the struck node at 2.157 V (tt) and 1.928 V (ss), and no strike left a wrong value. The bench needs the nodes n1 to n3 and nb1 to nb3 by name (or n1 to n3 alone with `--voter-gates-only`), which the layout's probes give.

### Usage

The sizes were chosen and written into the schematic by the last of these runs, before the layout existed. The first two ran without `--write`, and each narrowed the grid around its pick. The last run was repeated without `--write` once cells/esmaj_atmrl_1/layout.py had been drawn. It left out 18 of the 54 candidates, which the layout does not draw, and picked the same sizes (196.2 s on two jobs). It was repeated again without `--write` on the schematic with its input buffers at their chosen widths (262.5 s on two jobs), which gave the table under Chosen sizes.

```
python -m esmaj.sizing --cell esmaj_atmrl_1 --explore --jobs 3 --input-nmos 0.30,0.36,0.42,0.48,0.56,0.64 --input-pmos 0.42,0.50,0.58,0.66,0.74,0.84,0.96 --output-nmos 0.50,0.62,0.74 --output-pmos 0.80,0.96,1.12 --target 140
python -m esmaj.sizing --cell esmaj_atmrl_1 --explore --jobs 3 --input-nmos 0.30,0.33,0.36,0.39,0.42 --input-pmos 0.42,0.46,0.50,0.54,0.58 --output-nmos 0.30,0.36,0.42,0.50 --output-pmos 1.00,1.12 --target 140
python -m esmaj.sizing --cell esmaj_atmrl_1 --explore --jobs 3 --input-nmos 0.33,0.36,0.39 --input-pmos 0.46,0.50,0.54 --output-nmos 0.36,0.42,0.50 --output-pmos 1.00,1.12 --target 140 --write
```

With `--jobs 3` on the eight-core machine, shared with other work, the three runs took 625.7 s (378 candidates in 25 margin runs and 48 delay runs), 402.9 s (200 candidates in 20 and 26 runs) and 137.5 s (54 candidates in 10 and 8 runs), as the sweep reports them. Of those candidates, 191, 100 and 32 reached the target and were measured for delay. A margin run of the latch with twelve candidates holds 72 copies of the cell (2,736 devices) and took 48 s in the first run. The margin sweep of the schematic took 44.8 s on two jobs and its delay measurement 3.3 s. benches/margin.py took 31.8 s on three cores (`taskset -c 0,1,2`).

| Option of benches/overdrive.py | Meaning |
|---|---|
| `--netlist` | CDL or SPICE file that holds the cell (default: its schematic) |
| `--form` | storage, loop or both (default); the loop form needs a schematic's device names |
| `--voter-gates-only` | strike only the voter-gate nodes of each form |
| `--delay` | measure the delays of each form on the delay bench of the sizing sweep instead of striking it |
| `--input-nmos`, `--input-pmos`, `--output-nmos`, `--output-pmos` | voter widths in um in place of the schematic's, each within the sweep's band |
| `--jobs` | parallel ngspice runs, one per form and corner (default: 3) |
| `--work` | run folder (default: build/overdrive) |

### Tests

tests/test_sizing.py checks the six latch states and the levels of D and GATE in each, the worst levels with unequal values in both orders, that only the voter's devices are swept and written, and the hold check 1 mV inside and outside 10% of each rail. A latch whose feedback inverters read the node that they drive (tests/cases/sizing/atmrl_no_hold.cdl) must fail the sweep, and so must a netlist without the node n3. The sweep of the latch at tt, 1.20 V and 25 C must agree within 3 mV with the sweep of esmaj_atmr_1 at the latch's voter widths, and benches/margin.py must refuse the latch without SIGNOFF_NETLIST or with a missing netlist.

tests/test_delay.py checks the latch's slots and arcs, the worst arc in both orders, the fault current taken from the larger side, each settle and hold limit 1 mV either side, a missing figure, and a netlist without the node n2, which must fail before ngspice runs. It also requires the latch and esmaj_atmr_1 at the same voter widths to draw the same static current within 2%.

tests/test_overdrive.py checks the loop form that the bench makes, the reading of Q 1 mV either side of VDD/2 in both stored values, the retention rule, the charge 0.01% either side of the 1% limit, a latch that was not written before the strike, a netlist without a struck node or a missing one, voter widths on a netlist without M devices or past a band, a delay run on a missing netlist, and one strike on the schematic, whose node must pass VDD while the latch retains its value.

`.venv/bin/python -m pytest -n 3 tests/test_sizing.py tests/test_delay.py tests/test_overdrive.py` runs the three files in about 15 s.

## Usage

Run the margin sweep on a cell's schematic with

```
python -m esmaj.sizing --cell esmaj_atmr_1
```

It prints one row per condition with both worst levels, the state that gave each, the switching point and the margin, then the least margin and its condition, then `contention_mv = <value>` (or `margin_mv = <value>` for esmaj_cel2_1) on a line of its own. For esmaj_atmrst_1 each row gives the upper and the lower switching point, the margin and the hysteresis, and the least hysteresis and its condition follow the least margin. benches/margin.py runs the same sweep for the sign-off, so it works for esmaj_atmrst_1 as well. The same code runs on an extracted netlist, where you name the file and, if it differs, the inner node.

```
python -m esmaj.sizing --cell esmaj_atmr_1 --netlist build/extracted/esmaj_atmr_1.spice --node qb
```

Measure a netlist's delays with `--delay`, and the NAND TMR voter's with `--delay --baseline`. Each prints every arc's delay at tt and at ss, the worst arc, the input capacitance and the static current, then `worst_delay_tt_ps = <value>` and `worst_delay_ss_ps = <value>`.

```
python -m esmaj.sizing --cell esmaj_atmr_1 --delay --netlist build/extracted/esmaj_atmr_1.spice --kit-netlist build/extracted/sg13g2_inv_1.spice
```

The sizes above were chosen and written into the schematics by

```
python -m esmaj.sizing --cell esmaj_atmr_1 --explore --jobs 2 --input-nmos 0.30,0.32,0.34,0.37 --input-pmos 0.44:0.56:0.02 --output-nmos 0.62:0.74:0.04 --output-pmos 1.00:1.12:0.04 --target 140 --write
python -m esmaj.sizing --cell esmaj_cel2_1 --explore --jobs 2 --input-nmos 0.30,0.34,0.37 --input-pmos 0.30:0.56:0.02 --output-nmos 0.62:0.74:0.04 --output-pmos 1.00:1.12:0.04 --target 140 --write
python -m esmaj.sizing --cell esmaj_atmrst_1 --explore --jobs 6 --input-nmos 0.30,0.33,0.36,0.40 --input-pmos 0.52,0.60,0.70,0.80,0.94 --output-nmos 0.60,0.70,0.80,0.96 --output-pmos 0.80,0.90,0.95 --feedback-nmos 0.30,0.40 --feedback-pmos 0.30,0.40 --target 140 --write
python -m esmaj.sizing --cell esmaj_atmrst_1 --explore --jobs 7 --input-nmos 0.33,0.36,0.40 --input-pmos 0.52,0.60,0.70 --output-nmos 0.70,0.80,0.90 --output-pmos 0.95,1.05,1.15,1.24 --feedback-nmos 0.30,0.36 --feedback-pmos 0.30,0.36 --target 140 --write
python -m esmaj.sizing --cell esmaj_atmrst_1 --explore --jobs 7 --input-nmos 0.40,0.44,0.48 --input-pmos 0.70,0.80,0.90 --output-nmos 0.80,0.90 --output-pmos 1.24 --feedback-nmos 0.30 --feedback-pmos 0.30 --target 140 --write
```

The three runs of esmaj_atmrst_1 ran in this order, and each wrote its pick into the schematic. The first ran while its grid was bounded by an earlier table of widest widths per role, with the series pmos at most 0.95 um, and picked 0.36 and 0.60 um (input), 0.80 and 0.95 um (series) and 0.30 um (feedback). The second holds that pick in its grid and widens the series pmos to the top of its band (1.24 um). Its pick, 0.40 and 0.70 um (input) and 0.80 and 1.24 um (series), had the input widths at the top of its grid, so the last run extends the grid past them. The last run alone gives the chosen sizes, because it names a grid for every role.

The exploration prints its grids before it starts. For esmaj_atmrst_1 it prints the least hysteresis of every candidate beside its margin, and it also prints the best hysteresis and the best margin among the candidates with 50 mV of hysteresis. When no candidate passes, it says so and writes nothing.

| Option | Meaning |
|---|---|
| `--cell` | esmaj_atmr_1 (default), esmaj_atmrst_1 or esmaj_cel2_1 |
| `--netlist` | CDL or SPICE file that holds the cell (default: cells/CELL/CELL.cdl) |
| `--node` | inner node driven by the input stage (default: qb) |
| `--jobs` | parallel ngspice runs (default: the cores that `nproc` reports) |
| `--work` | run folder (default: build/sizing/CELL/sweep, delay or explore) |
| `--explore` | sweep candidate widths instead of the netlist's own |
| `--delay` | measure the netlist's own delays at tt and ss instead of its margin |
| `--baseline` | with `--delay`, measure the NAND TMR voter instead of the cell |
| `--kit-netlist` | a netlist that holds kit cells for the loads and the NAND voter, which you can give more than once, the first match first (default: the kit's CDL) |
| `--input-nmos`, `--input-pmos`, `--output-nmos`, `--output-pmos` | candidate widths in um, as a list (0.30,0.42) or a range (0.30:1.12:0.02), each within the sweep's band |
| `--feedback-nmos`, `--feedback-pmos` | candidate widths of the feedback devices of esmaj_atmrst_1, in the same form |
| `--target` | margin in mV that a pick must reach (default: 140), beside 50 mV of hysteresis for esmaj_atmrst_1 |
| `--write` | write the pick's widths into the netlist, changing nothing but the w= values |

A device belongs to the output stage when its gate is the inner node and to the input stage otherwise, so the Q-gated stacks of esmaj_cel2_1 count as input devices. In esmaj_atmrst_1 the four series devices form the output stage, and the devices whose gate is X are the feedback devices. A missing grid defaults to the netlist's own width, which must be one width per stage and kind.

## How the sweep measures

Each state of the margin sweep is a copy of the cell with its inputs tied to the rails. A stored state of the C-element starts with both inputs at the level that sets it, and one input is then ramped by a DC sweep to its final level, so that the state is reached by continuation and not left to the solver's choice. The switching point is measured on a further copy of the cell, whose inner node (for example xswitch_0.qb) is tied through a 0 V source to the same ramp, swept in 10 mV steps. It is where the output falls through VDD/2. Because the node is reached by its name inside the instance, the measurement also works on an extracted netlist, and a node that the netlist does not hold stops the sweep before ngspice runs.

For esmaj_atmrst_1 the switching copy is swept a second time, down from VDD in steps of -10 mV, and the lower point is where X rises through VDD/2. Each sweep starts from an operating point with QB at a rail, where X has one state, and reaches its switching point by continuation. X snaps from one rail to the other between two neighbouring steps, so the measured crossing falls near the middle of the 10 mV step in which it snaps, less than one step from the point that finer steps find. For the pick at tt, 1.20 V and 25 C the sweep gives 705.0 and 525.1 mV, and the plain deck of the Schmitt stage in 1 mV steps gives 707.5 and 521.5 mV (`.venv/bin/python -m pytest tests/test_sizing.py -k schmitt_points -s -p no:xdist`). The hysteresis can therefore be off by less than two steps (20 mV), far less than the distance between the pick's least hysteresis and the 50 mV floor.

The delay bench (esmaj.delay) runs one transient per corner, tt at 1.20 V and 25 C and ss at 1.08 V and 125 C. Each arc gets its own copy of the cell, with its own supply source and four sg13g2_inv_1 loads on its output. An arc is one input with the other inputs at levels that make the output follow it. For a voter these are the side states where the other inputs disagree, and for the C-element the other input is at the level that the output is to take. The run has five slots of 1 ns at tt and 2 ns at ss: the side inputs move to their levels for the rising edge, the input rises, the side inputs move to their levels for the falling edge, the input falls, and the output settles. Each input edge is a 75 ps ramp (60 ps from 10 to 90%), and the maximum time step is 10 ps. The delay is taken from the input's crossing of VDD/2 to the output's. The output must be within 10% of its rail before each edge and at the end, or the run fails. The input capacitance is the charge that the input's source delivers over its rising slot, divided by VDD, and the largest over the inputs is printed. The static current is the copy's supply current, averaged over the last quarter of the slot before each input edge, where one input of a voter disagrees with the other two, and the largest is printed. For the C-element this current is leakage.

One ngspice run of the margin sweep covers one process corner and one supply at its three temperatures. The exploration puts up to twelve input-stage candidates into one margin run per process corner, all output-stage candidates into another, and up to eight candidates into one delay run per corner, because expanding the kit's device subcircuits takes most of the run time. Each Schmitt stage of esmaj_atmrst_1 gets a margin run of its own instead. When one copy snaps, ngspice does not reach the new state within itl2 and falls back to gmin and source stepping, which solve the whole deck again, and another copy inside its own hysteresis window can then land on the other branch and report a wrong switching point. A copy alone in its run snaps only where it has one state, so the new solve finds that state. Every run has its own folder with a .spiceinit made from the kit's (its sourcepath and OSDI lines, with PDK set to ihp-sg13g2) and `set num_threads=1`. It is bounded by the iteration limits `itl1=200 itl2=100 itl4=10`, not by a time limit. A non-zero exit, an error line, a failed measurement (an output that never crosses, for example), or a figure that is missing or not a number stops the sweep with the run's folder in the message.

With two cores (`taskset -c 0,1` and `--jobs 2`) the margin sweep took about 10 s for esmaj_atmr_1 and 17 s for esmaj_cel2_1, and the delay measurement of one extracted cell at both corners took 1.3 to 4.9 s. The explorations above took 532 s for the 448 candidates of esmaj_atmr_1 and 492 s for the 672 candidates of esmaj_cel2_1, most of it in the delay runs. With `--jobs 3` on the eight-core machine, shared with other work, the margin sweep of esmaj_atmrst_1 took 19.3 s on the schematic and 19.7 s on the extracted netlist, and its delay measurement 4.5 s and 4.4 s, as the sweep reports them. Its explorations took 602 s for 960 candidates in 250 margin runs and 82 delay runs with `--jobs 6`, 292 s for 432 candidates in 245 margin runs and 52 delay runs with `--jobs 7`, and 53 s for 18 candidates in 15 margin runs and 4 delay runs with `--jobs 7`. Of those candidates, 328, 206 and 12 reached the target and were measured for delay.

## Tests

tests/test_sizing.py checks the least-margin pick, the failure paths of esmaj.spice, and the agreement within 3 mV between the sweep at tt, 1.20 V and 25 C and the plain decks tests/cases/atmr_tt_1p20V_25C.cir and tests/cases/cel2_tt_1p20V_25C.cir. The test also holds the schematics' widths against those decks, so a change of size must update them.

For esmaj_atmrst_1, tests/test_sizing.py checks the Schmitt margin against a hand calculation, with each side limiting and 1 mV past each point, and the least hysteresis over the 45 conditions with its least value first and last. A netlist without feedback devices (tests/cases/sizing/atmrst_no_feedback.cdl), a feedback grid given for esmaj_atmr_1, and a voter whose X is held low (tests/cases/sizing/atmrst_stuck.cdl) must each fail. The test compares the upper and the lower switching point at tt, 1.20 V and 25 C with the plain deck tests/cases/sizing/atmrst_switch_tt_1p20V_25C.cir of the Schmitt stage alone, within 3 mV of its sweeps in the same 10 mV steps and within one step of its 1 mV sweeps. It also holds the schematic's widths against that deck.

tests/test_delay.py checks the delay pick with unequal delays in both orders, a candidate 0.1 mV under the margin target that must not be picked however fast it is, and a voter whose output never rises, which must fail the sweep. It compares the bench's delay of X falling after A on the schematic with the plain deck tests/cases/delay/atmr_fall_tt_1p20V_25C.cir within 2 ps (118.2 ps in both), the input capacitance with the charge on A in tests/cases/delay/atmr_charge_tt_1p20V_25C.cir within 3% (1.565 and 1.564 fF), and the static current with the saturation current of one input device at |Vgs| = |Vds| = VDD (tests/cases/delay/atmr_losing_tt_1p20V_25C.cir) within 10% (118.2 uA against 124.0 uA for the 0.32 um nmos, which loses while QB is held high and has less than VDD across it). It also extracts the built voter and the kit cells with `signoff extract` and requires the voter's worst delay at tt to be below the NAND TMR voter's.

For esmaj_atmrst_1, tests/test_delay.py checks the pick with unequal hysteresis in both orders, a candidate 0.1 mV under the 50 mV floor of hysteresis that must not be picked however fast it is, and a candidate without a measured hysteresis, which must fail. It also checks the layout limits of esmaj_atmrst_1 (see Chosen sizes). `.venv/bin/python -m pytest -n 4 tests/test_sizing.py tests/test_delay.py` runs both files in about 10 s.
