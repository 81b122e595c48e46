# Sizing of the voter and the C-element

## Overview

The ATMR voter esmaj_atmr_1 works by contention. When one input is wrong, two input inverters fight the third at the shared node QB, and QB settles at a ratioed level that the output inverter must read on the correct side of its switching point. The contention margin is the least distance between such a level and the switching point, taken on the side that the level must not cross. It is negative when the level crosses. The project requires at least 50 mV at every one of 45 conditions, which are the process corners tt, ss, ff, sf and fs, the supplies 1.08, 1.20 and 1.32 V, and the temperatures -40, 25 and 125 C.

The same contention sets the voter's speed. When X falls, QB must rise through two input pmos against the one input nmos that is still on, and when X rises, QB falls through two nmos against one pmos. The p to n ratio of the input inverters therefore trades the two edges against each other, and it also sets the high and low contention levels.

The sizing sweep (`python -m esmaj.sizing`) measures the margin at all 45 conditions. Its exploration mode measures it for a grid of candidate widths, measures the delays of every candidate that reaches the sweep's margin target, and picks the sizes written into the schematics.

The static C-element esmaj_cel2_1 is fully complementary, so QB is never ratioed. For this cell the sweep reports the level of QB in every input state and in both stored states where the inputs differ, against the switching point of the output inverter. Every level must sit at a rail, so the margin shows where the switching point lies and that no state loses its value. A stored state that is lost shows as a negative margin. The figure is printed as `margin_mv`, because it is not a contention margin.

## Chosen sizes

Every device of the schematics is a single-finger sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um. The layouts draw each output inverter as two fingers of half the width each, which the extraction merges back into the schematic's devices (doc/layout.md).

| Cell | Devices | Stage | nmos W (um) | pmos W (um) |
|---|---|---|---|---|
| esmaj_atmr_1 | MN1 to MN3, MP1 to MP3 | input inverters | 0.32 | 0.56 |
| esmaj_atmr_1 | MN4, MP4 | output inverter | 0.74 | 1.12 |
| esmaj_cel2_1 | MN1 to MN5, MP1 to MP5 | series stacks and Q-gated stacks | 0.34 | 0.56 |
| esmaj_cel2_1 | MN6, MP6 | output inverter | 0.74 | 1.12 |

The exploration picks, among the candidates whose worst margin over the 45 conditions reaches 140 mV, the one with the least worst delay at ss, 1.08 V and 125 C. Equal delays go to the least input gate width (input nmos plus input pmos), and then to the larger margin. The target of 140 mV is the sweep's own and stands well above the specification's 50 mV, to leave room for mismatch, which the 45 conditions do not cover.

Two limits bound the grid. The output inverter stays within the pmos and nmos widths of sg13g2_inv_1 (1.12 and 0.74 um), so that each _1 cell drives its output like the kit's _1 cells. The generators draw each input device no wider than one finger of the output inverter, because both stand on one diffusion strip, so an input nmos can be at most 0.37 um and an input pmos at most 0.56 um. The exploration leaves out the candidates past that limit and says how many it left out. Widths inside these limits do not change a cell's area.

Both picks sit at the pmos limit. For esmaj_atmr_1 the worst delay at ss falls as the input pmos widens, until the rising edge, where QB falls against one wider pmos, becomes the slower one. The rows below are from the exploration run of esmaj_atmr_1 named under Usage, with an input nmos of 0.30 um and the output inverter at 0.74 and 1.12 um.

| Input pmos W (um) | Worst margin (mV) | Worst delay at tt (ps) | Worst delay at ss (ps) |
|---|---|---|---|
| 0.44 | 191.9 | 152.8 | 211.2 |
| 0.48 | 240.9 | 134.6 | 187.5 |
| 0.52 | 278.0 | 121.4 | 170.2 |
| 0.54 | 293.4 | 116.3 | 174.7 |
| 0.56 | 307.0 | 111.5 | 180.9 |

With an input nmos of 0.32 um the balance moves to the pmos limit, which gives the pick (168.9 ps at ss). For esmaj_cel2_1 the stack widths do not move QB's levels, and the delay falls as the stack pmos widens, because Q falls only after QB rises through two pmos in series. The output nmos is at the top of its band in both cells, because the switching point of the output inverter sits above mid-rail and a wider nmos moves it towards the middle.

## Results

The table below compares the sizes before this sizing (input or stack devices of 0.30 and 0.42 um in esmaj_atmr_1, and 0.30 and 0.30 um in esmaj_cel2_1) with the chosen ones. Every figure is from the netlists that `signoff extract` writes, at tt, 1.20 V and 25 C unless an ss figure is named, with a load of four extracted sg13g2_inv_1 inputs and 60 ps input ramps (10 to 90%). The NAND TMR voter is three sg13g2_nand2_1 into one sg13g2_nand3_1, extracted the same way and measured on the same bench. The figures before the change are from the layouts of the previous commit, extracted and measured with the same commands.

| Figure | esmaj_atmr_1 before | esmaj_atmr_1 after | NAND TMR voter | esmaj_cel2_1 before | esmaj_cel2_1 after |
|---|---|---|---|---|---|
| Worst delay at tt (ps) | 167.5 | 118.4 | 146.0 | 257.5 | 180.6 |
| Worst delay at ss (ps) | 240.4 | 172.0 | 222.7 | 410.8 | 280.5 |
| Least margin over 45 conditions (mV) | 162.5 | 286.4 | no contention | 491.9 | 491.9 |
| Input capacitance (fF) | 2.03 | 2.22 | 5.73 | 3.25 | 3.89 |
| Static current with one input wrong (uA) | 109.6 | 118.2 | 0.03 | 0.02 | 0.02 |
| Area (um2) | 12.701 | 12.701 | 30.845 | 16.330 | 16.330 |

The worst arc of esmaj_atmr_1 is X falling after C with A low and B high, in both sizes. After the change the voter is 19% faster than the NAND TMR voter at tt and 23% faster at ss, with 39% of its input capacitance and 41% of its area. The cost is the static current while one input is wrong, which the NAND voter does not draw. The worst arc of esmaj_cel2_1 is Q falling after its last input, and it is 30% faster at tt.

The figures come from these commands after `make layout`:

| Figures | Command |
|---|---|
| delays, input capacitance and static current | `make delay`, which runs `signoff extract signoff/esmaj.toml esmaj_atmr_1 esmaj_cel2_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand3_1` and then `python -m esmaj.sizing --delay` on each extracted cell and with `--baseline` |
| margin | `python -m esmaj.sizing --cell CELL --netlist build/extracted/CELL.spice --jobs 2` |
| area | `signoff run signoff/esmaj.toml` (figure CELL.area_um2), and for the NAND voter the kit LEF's sizes, (3 x 1.92 + 2.40) x 3.78 um |

On the schematics, with the kit's CDL of sg13g2_inv_1 as the load (`make sizing`), the chosen sizes give worst delays of 118.2 ps at tt and 168.9 ps at ss for esmaj_atmr_1, and 180.4 ps and 273.6 ps for esmaj_cel2_1. The least margins on the schematics are 285.1 mV at fs, 1.08 V and 25 C for esmaj_atmr_1 and 496.0 mV at sf, 1.08 V and 125 C for esmaj_cel2_1. The NAND TMR voter built from the kit's CDL gives 167.5 ps at tt, slower than its extracted form, because the CDL gives no junction areas.

## Usage

Run the margin sweep on a cell's schematic with

```
python -m esmaj.sizing --cell esmaj_atmr_1
```

It prints one row per condition with both worst levels, the state that gave each, the switching point and the margin, then the least margin and its condition, then `contention_mv = <value>` (or `margin_mv = <value>` for esmaj_cel2_1) on a line of its own. The same code runs on an extracted netlist, where you name the file and, if it differs, the inner node.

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
```

| Option | Meaning |
|---|---|
| `--cell` | esmaj_atmr_1 (default) or esmaj_cel2_1 |
| `--netlist` | CDL or SPICE file that holds the cell (default: cells/CELL/CELL.cdl) |
| `--node` | inner node driven by the input stage (default: qb) |
| `--jobs` | parallel ngspice runs (default: the cores that `nproc` reports) |
| `--work` | run folder (default: build/sizing/CELL/sweep, delay or explore) |
| `--explore` | sweep candidate widths instead of the netlist's own |
| `--delay` | measure the netlist's own delays at tt and ss instead of its margin |
| `--baseline` | with `--delay`, measure the NAND TMR voter instead of the cell |
| `--kit-netlist` | a netlist that holds kit cells for the loads and the NAND voter, which you can give more than once, the first match first (default: the kit's CDL) |
| `--input-nmos`, `--input-pmos`, `--output-nmos`, `--output-pmos` | candidate widths in um, as a list (0.30,0.42) or a range (0.30:1.12:0.02), each within the sweep's band |
| `--target` | margin in mV that a pick must reach (default: 140) |
| `--write` | write the pick's widths into the netlist, changing nothing but the w= values |

A device belongs to the output stage when its gate is the inner node and to the input stage otherwise, so the Q-gated stacks of esmaj_cel2_1 count as input devices.

## How the sweep measures

Each state of the margin sweep is a copy of the cell with its inputs tied to the rails. A stored state of the C-element starts with both inputs at the level that sets it, and one input is then ramped by a DC sweep to its final level, so that the state is reached by continuation and not left to the solver's choice. The switching point is measured on a further copy of the cell, whose inner node (for example xswitch_0.qb) is tied through a 0 V source to the same ramp, swept in 10 mV steps. It is where the output falls through VDD/2. Because the node is reached by its name inside the instance, the measurement also works on an extracted netlist, and a node that the netlist does not hold stops the sweep before ngspice runs.

The delay bench (esmaj.delay) runs one transient per corner, tt at 1.20 V and 25 C and ss at 1.08 V and 125 C. Each arc gets its own copy of the cell, with its own supply source and four sg13g2_inv_1 loads on its output. An arc is one input with the other inputs at levels that make the output follow it. For a voter these are the side states where the other inputs disagree, and for the C-element the other input is at the level that the output is to take. The run has five slots of 1 ns at tt and 2 ns at ss: the side inputs move to their levels for the rising edge, the input rises, the side inputs move to their levels for the falling edge, the input falls, and the output settles. Each input edge is a 75 ps ramp (60 ps from 10 to 90%), and the maximum time step is 10 ps. The delay is taken from the input's crossing of VDD/2 to the output's. The output must be within 10% of its rail before each edge and at the end, or the run fails. The input capacitance is the charge that the input's source delivers over its rising slot, divided by VDD, and the largest over the inputs is printed. The static current is the copy's supply current, averaged over the last quarter of the slot before each input edge, where one input of a voter disagrees with the other two, and the largest is printed. For the C-element this current is leakage.

One ngspice run of the margin sweep covers one process corner and one supply at its three temperatures. The exploration puts up to twelve input-stage candidates into one margin run per process corner, all output-stage candidates into another, and up to eight candidates into one delay run per corner, because expanding the kit's device subcircuits takes most of the run time. Every run has its own folder with a .spiceinit made from the kit's (its sourcepath and OSDI lines, with PDK set to ihp-sg13g2) and `set num_threads=1`. It is bounded by the iteration limits `itl1=200 itl2=100 itl4=10`, not by a time limit. A non-zero exit, an error line, a failed measurement (an output that never crosses, for example), or a figure that is missing or not a number stops the sweep with the run's folder in the message.

With two cores (`taskset -c 0,1` and `--jobs 2`) the margin sweep took about 10 s for esmaj_atmr_1 and 17 s for esmaj_cel2_1, and the delay measurement of one extracted cell at both corners took 1.3 to 4.9 s. The explorations above took 532 s for the 448 candidates of esmaj_atmr_1 and 492 s for the 672 candidates of esmaj_cel2_1, most of it in the delay runs.

## Tests

tests/test_sizing.py checks the least-margin pick, the failure paths of esmaj.spice, and the agreement within 3 mV between the sweep at tt, 1.20 V and 25 C and the plain decks tests/cases/atmr_tt_1p20V_25C.cir and tests/cases/cel2_tt_1p20V_25C.cir. The test also holds the schematics' widths against those decks, so a change of size must update them.

tests/test_delay.py checks the delay pick with unequal delays in both orders, a candidate 0.1 mV under the margin target that must not be picked however fast it is, and a voter whose output never rises, which must fail the sweep. It compares the bench's delay of X falling after A on the schematic with the plain deck tests/cases/delay/atmr_fall_tt_1p20V_25C.cir within 2 ps (118.2 ps in both), the input capacitance with the charge on A in tests/cases/delay/atmr_charge_tt_1p20V_25C.cir within 3% (1.565 and 1.564 fF), and the static current with the saturation current of one input device at |Vgs| = |Vds| = VDD (tests/cases/delay/atmr_losing_tt_1p20V_25C.cir) within 10% (118.2 uA against 124.0 uA for the 0.32 um nmos, which loses while QB is held high and has less than VDD across it). It also extracts the built voter and the kit cells with `signoff extract` and requires the voter's worst delay at tt to be below the NAND TMR voter's.
