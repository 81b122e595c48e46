# Hysteresis bench

## Overview

esmaj_atmrst_1 is an ATMR voter with a Schmitt trigger output. Three input inverters drive the shared node QB, and a six-transistor Schmitt trigger reads QB and drives X. The feedback devices MN6 and MP6 are gated by X and pull the inner nodes N1 and P1 towards the opposite rail, so X switches at a lower level of QB when QB falls than when it rises.

The bench benches/hysteresis.py measures both switching points at QB with the inputs A, B and C tied together. The lower switching point is the level of QB at which X rises through VDD/2 while the inputs rise and QB falls. The upper switching point is the level of QB at which X falls through VDD/2 while the inputs fall and QB rises. The width of the hysteresis is the upper less the lower point, and the row hysteresis_atmrst_1 judges it at both Liberty corners on the extracted netlist.

## Usage

signoff runs the bench as a command bench once per Liberty corner (typ_1p20V_25C and slow_1p08V_125C). The row judges the figure hysteresis_atmrst_1.width_mv, so the entry must carry the name hysteresis_atmrst_1:

```toml
[[bench]]
name = "hysteresis_atmrst_1"
cell = "esmaj_atmrst_1"
command = ".venv/bin/python benches/hysteresis.py esmaj_atmrst_1"
```

signoff/esmaj.toml holds this entry, and beside the locked row hysteresis_atmrst_1 (at least 50 mV) the project's own row hysteresis_atmrst_1_stated, which holds the cell to its stated least hysteresis (see below). Note that signoff runs a bench only on a cell listed in library.cells.

Under signoff the bench reads the netlist from SIGNOFF_NETLIST, includes SIGNOFF_HEADER for the models and the temperature, takes the supply from SIGNOFF_VDD and runs ngspice in SIGNOFF_DIR/hysteresis. Outside signoff you give options that stand in for these variables.

| Option | Stands in for | Meaning |
|---|---|---|
| `--netlist PATH` | SIGNOFF_NETLIST | CDL or SPICE netlist that holds the cell |
| `--process CORNER` and `--temp C` | SIGNOFF_HEADER | kit model corner (tt, ss, ff, sf or fs) and temperature, given together |
| `--vdd V` | SIGNOFF_VDD | supply |
| `--work PATH` | SIGNOFF_DIR | run folder (default build/hysteresis/CELL/CORNER) |
| `--node NAME` | | inner node that the output stage reads (default qb) |

For example, run the schematic at the typical corner with

```
python benches/hysteresis.py esmaj_atmrst_1 --netlist cells/esmaj_atmrst_1/esmaj_atmrst_1.cdl \
    --process tt --temp 25 --vdd 1.2
```

The bench prints the input level and the level of QB at each crossing, and how far QB moves in one step of the fine sweep there. It then prints `upper_mv = <value>`, `lower_mv = <value>` and `width_mv = <value>`, each on a line of its own. The width is taken from the two printed points, so the three figures add up.

The bench exits with 1 when the netlist is missing, when the cell lacks a port or the inner node, when ngspice reports an error or a failed measure, when X never crosses VDD/2 in one direction, and when QB moves more than 1 mV in one fine step. The netlist and the node are checked before ngspice runs. A missing setting gives exit code 2. Each run leaves deck.cir, deck.out and .spiceinit in its run folder, so you can run the deck again with `ngspice -b deck.cir` there.

## How it measures

The tied inputs are driven by one voltage source, and the bench sweeps it with a DC sweep, which is quasi-static. ngspice starts each point of a sweep from the solution of the point before, so a sweep up from 0 and a sweep down from VDD follow the two branches of the trigger.

On the schematic the input inverters amplify the input by about 17 at both switching points, so QB moves about 17 times as far as the input in one step. To know QB at the switching event to about 1 mV, the input step must be below about 0.06 mV. A whole sweep from 0 to 1.20 V and back in 0.05 mV steps took 13 s at tt on one core (a copy of tests/cases/hysteresis/atmrst_tt_1p20V_25C.cir with that step), so the bench sweeps in two passes of one ngspice run:

1. A coarse sweep in 1 mV steps, up from 0 to VDD and down again, finds the input level at which X crosses VDD/2 in each direction.
2. A fine sweep in 0.02 mV steps runs up and then down over a window that reaches 10 mV beyond both coarse crossings. Outside the two crossings X has one state only, so each fine sweep starts on the branch that a whole sweep from the rail reaches.
3. ngspice's measure interpolates QB at the step in which X crosses VDD/2. The bench also reads the slope of QB against the input there, and fails when QB moves more than 1 mV in one fine step.

On the schematic QB moves 0.32 to 0.35 mV per fine step at both corners, and the window is about 31 mV wide at tt. The whole sweep in 0.05 mV steps named above was run on the first sizes of the cell (input inverters of 0.32 and 0.56 um, series devices of 0.50 and 0.80 um), where it gave 498.7 mV and 751.3 mV, within 0.2 mV of the bench on the same netlist.

## Results

The table gives the switching points of the schematic and of the extracted cell, with input inverters of 0.48 um (nmos) and 0.80 um (pmos), MN4 and MN5 of 0.90 um, MP4 and MP5 of 1.24 um, and MN6 and MP6 of 0.30 um (doc/sizing.md).

| Netlist | Corner | Upper (mV) | Lower (mV) | Width (mV) | X rises at input (mV) | X falls at input (mV) |
|---|---|---|---|---|---|---|
| schematic | tt, 1.20 V, 25 C | 707.5 | 522.0 | 185.5 | 617.2 | 606.5 |
| schematic | ss, 1.08 V, 125 C | 635.8 | 472.1 | 163.7 | 557.3 | 547.4 |
| extracted | tt, 1.20 V, 25 C | 707.5 | 522.0 | 185.5 | 617.2 | 606.5 |
| extracted | ss, 1.08 V, 125 C | 635.8 | 472.1 | 163.7 | 557.3 | 547.4 |

The schematic figures come from

```
python benches/hysteresis.py esmaj_atmrst_1 --netlist cells/esmaj_atmrst_1/esmaj_atmrst_1.cdl --process tt --temp 25 --vdd 1.2
python benches/hysteresis.py esmaj_atmrst_1 --netlist cells/esmaj_atmrst_1/esmaj_atmrst_1.cdl --process ss --temp 125 --vdd 1.08
```

and the extracted figures from

```
python benches/hysteresis.py esmaj_atmrst_1 --netlist build/extracted/esmaj_atmrst_1.spice --process tt --temp 25 --vdd 1.2
python benches/hysteresis.py esmaj_atmrst_1 --netlist build/extracted/esmaj_atmrst_1.spice --process ss --temp 125 --vdd 1.08
```

The bench reported 1.7 to 2.2 s of wall time for each corner. The extracted cell gives the same figures as the schematic, because the bench's DC sweeps do not see the capacitance that the extraction adds. Note that the loop is only 10.7 mV wide at the inputs at tt, because the input inverters' gain divides the hysteresis at QB.

The plain deck tests/cases/hysteresis/atmrst_tt_1p20V_25C.cir sweeps the tied inputs in 0.1 mV steps over the whole range and gives 522.1 mV and 706.9 mV at tt (`pytest tests/test_hysteresis.py -k hand_deck -s`). tests/test_hysteresis.py holds the bench within 5 mV of it.

With the feedback cut (the terminal of MN6 on N1 moved to a net of its own), the upper point falls by 113.6 mV at tt and by 98.4 mV at ss. The lower point moves by 0.2 mV at most, because MP6 still sets it.

| Netlist | Corner | Upper (mV) | Lower (mV) | Width (mV) |
|---|---|---|---|---|
| schematic | tt, 1.20 V, 25 C | 593.9 | 521.8 | 72.1 |
| schematic | ss, 1.08 V, 125 C | 537.4 | 472.1 | 65.3 |
| extracted | tt, 1.20 V, 25 C | 593.9 | 521.8 | 72.1 |
| extracted | ss, 1.08 V, 125 C | 537.4 | 472.1 | 65.3 |

The schematic figures come from `pytest tests/test_hysteresis.py -k cut -s`, which runs the bench on such a copy of the schematic. The extracted figures come from the bench on the extracted netlist of a copy of the project with tests/faults/atmrst_feedback_cut.patch applied and the cell drawn again.

## Stated least hysteresis

The datasheet of esmaj_atmrst_1 states a least hysteresis of 130 mV at its Liberty corners (typ_1p20V_25C and slow_1p08V_125C). The row hysteresis_atmrst_1_stated of signoff/esmaj.toml holds the extracted cell to it at both corners, and the fault entry of tests/faults/atmrst_feedback_cut.patch must fail that row.

The figure is set from the intact extracted cell. Its least width over the two corners is 163.7 mV, at slow_1p08V_125C. The corners do not hold device mismatch, so a guard band of four sigmas of the mismatch spread is taken off. `signoff sim signoff/esmaj.toml hysteresis_atmrst_1 --samples 30 --corner CORNER` on the extracted cell gave a sigma of 8.14 mV at typ_1p20V_25C (170.3 to 201.2 mV over 30 samples) and 7.50 mV at slow_1p08V_125C (149.7 to 177.4 mV). Four times the larger sigma is 33 mV, and 163.7 less 33 mV, rounded down to 10 mV, gives 130 mV. A width one-sidedly four sigmas below the mean occurs in about 3 of 100,000 cells.

With the n-side feedback cut, the extracted cell's widths (Results above) lie above the locked 50 mV and below the stated 130 mV at both corners, so only the project's own row catches the cut.

Note that the figure holds at the Liberty corners only. The sizing sweep over 45 conditions (doc/sizing.md) finds the least hysteresis at ff, 1.08 V and 125 C, where the schematic gives 119.4 mV in 10 mV steps.
