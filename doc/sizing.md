# Sizing of the voters and the C-element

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
