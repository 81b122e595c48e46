# Characterisation

## Overview

The Liberty files lib/esmaj_typ_1p20V_25C.lib (tt, 1.20 V, 25 C) and lib/esmaj_slow_1p08V_125C.lib (ss, 1.08 V, 125 C) are written by `python -m esmaj.char` from ngspice runs. Every run simulates the netlist that `signoff extract` writes for the cell (build/extracted/NAME.spice), which is the netlist that the sign-off simulates too, with the kit's sg13_lv_nmos and sg13_lv_pmos models of the corner. The thresholds (50% for delay, 20% and 80% for slew), the slew derate and the 7 by 7 index values of input transition and output load are read from the kit's own Liberty file of the same corner, so the tables sit on the kit's grid. The Verilog models in verilog/ take their specify delays from the typical file.

The sign-off re-simulates the tables at chosen points (the `arcs` check), so the characteriser and the sign-off must agree on the input waveform. Every input edge is a straight rail-to-rail ramp, which lasts the table's slew divided by 0.6, and the load is an ideal capacitor on the output.

## Usage

    make lib

This target runs `signoff extract` on the cells when their layout has changed, then characterises every cell at both corners into build/lib. The sign-off holds the committed files in lib/ equal to the rebuilt ones within 1%, so copy build/lib/*.lib to lib/ and run `make verilog` whenever a cell or its extraction changes. The characteriser can be called by hand:

    python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C \
        --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_atmrst_1 esmaj_cel2_1

The cell's area comes from the LEF, and its function and ports from esmaj.views.verilog and the schematic. build/char/record.json lists the side state that each arc was swept with, the delays of every side state at the four grid corners, and the run time of each cell at each corner.

## Method

Each arc is an input pin with the output. The characteriser lists, from the cell's function, every state of the other inputs (the side state) under which an edge of the pin moves the output, and the sense of the arc. For a C-element the side state of a rising output differs from that of a falling one (B high for A to raise Q, B low for A to lower it), and the run moves the side inputs between the two edges, in an order that keeps the output where it is.

Two ngspice processes in turn, each with one thread and its own folder, handle one arc at one corner. The first runs every side state at the four corners of the grid. The second sweeps the side state that was slowest at most of those corners over all 49 grid points, in a control loop that alters the load capacitor and the input ramps between transients, so the models are loaded once. The sign-off requires each table to be the delay of the slowest side state, within 5% or 2 ps.

Each grid point is one transient with a rising and a falling output edge. The window of each edge is the input ramp plus twice the delay and three slews of the corner runs, interpolated in slew and load, plus 50 ps, and the maximum time step is 10 ps. The output must be within 2% of its rail when each window starts. Where it has not reached its rail by the end of a window, the run is repeated with that point's windows doubled, at most three times, and then the cell fails. The delay and slew measures of such a point find no crossing, so ngspice reports them as failed, and only those two may fail. A delay or slew that was not measured although the output reached its rail, any other failed measure, an ngspice error or a missing figure fails the cell. The corner runs start from a window of the input ramp, 0.3 ns and 20 kOhm times the load and 5 fF, which is too short for the rising output of esmaj_atmrst_1 at the largest load at slow_1p08V_125C: its 50% crossing came 4.3 ns after the input, but the output had not reached its rail when the 6.4 ns window ended, so that point ran again with its window doubled. The number of processes that run at once follows `nproc`.

The figures are defined as follows.

| Figure | Definition |
|---|---|
| cell_rise, cell_fall | input at 50% to output at 50% of VDD |
| rise_transition, fall_transition | output from 20% to 80% of VDD |
| rise_power, fall_power | supply energy over the edge's window, less the standing current of the state before the output's 50% crossing up to that crossing and of the state after it from there, and for a rising output less the load's C times VDD squared |
| rise_capacitance, fall_capacitance | charge delivered by the input's source over its edge, over VDD, at the least slew and load, largest over the side states that let the pin move the output; capacitance is their mean |
| leakage_power | power from every source at the operating point of each input state, and for the C-element of each stored state; cell_leakage_power is their mean |

A voter with one input against the other two draws a static contention current through the losing input inverter. Its leakage in those states is therefore that current times VDD, not a leakage in the usual sense, and its cell_leakage_power is dominated by it. The energy tables take out the standing current of each state up to the output's crossing, so that they add up with state-dependent leakage. During a slow edge the contention current dips below both standing currents, so the voter's rise_power and fall_power are negative at the slow and heavy end of the grid (down to -25 fJ at typ, against the load's 432 fJ at 0.3 pF).

## Results

The figures below are from `make lib` on the current layouts, read from the committed Liberty files. Delays are at the second entry of each index (input transition 0.0966 ns, load 23.4 fF), which is also the entry that the Verilog specify blocks take.

| Cell | Arc | Corner | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) |
|---|---|---|---|---|---|---|
| esmaj_atmr_1 | A to X | typ_1p20V_25C | 177.0 | 201.4 | 148.8 | 162.0 |
| esmaj_atmr_1 | C to X | typ_1p20V_25C | 178.8 | 203.2 | 148.8 | 162.0 |
| esmaj_atmr_1 | A to X | slow_1p08V_125C | 290.2 | 294.5 | 251.2 | 256.6 |
| esmaj_atmrst_1 | A to X | typ_1p20V_25C | 319.1 | 386.0 | 286.6 | 282.5 |
| esmaj_atmrst_1 | C to X | typ_1p20V_25C | 320.2 | 387.1 | 286.6 | 282.5 |
| esmaj_atmrst_1 | A to X | slow_1p08V_125C | 520.9 | 539.1 | 473.0 | 424.7 |
| esmaj_cel2_1 | A to Q | typ_1p20V_25C | 226.2 | 235.3 | 117.7 | 104.9 |
| esmaj_cel2_1 | B to Q | typ_1p20V_25C | 231.3 | 237.8 | 117.5 | 104.9 |
| esmaj_cel2_1 | A to Q | slow_1p08V_125C | 352.5 | 364.8 | 184.8 | 173.0 |

| Cell | Corner | Pin capacitance (fF) | Leakage, inputs agreeing (pW) | Leakage, one input against two (uW) | Rise plus fall energy, least slew and load (fJ) |
|---|---|---|---|---|---|
| esmaj_atmr_1 | typ_1p20V_25C | A 1.83, B 1.95, C 2.22 | 124 to 146 | 138.0 to 141.8 | 7.17 (from A) |
| esmaj_atmr_1 | slow_1p08V_125C | A 1.79, B 1.91, C 2.19 | 594 to 801 | 67.9 to 70.8 | 6.14 (from A) |
| esmaj_atmrst_1 | typ_1p20V_25C | A 2.34, B 2.50, C 2.67 | 186 to 244 | 197.2 to 210.3 | 21.70 (from A) |
| esmaj_atmrst_1 | slow_1p08V_125C | A 2.29, B 2.44, C 2.62 | 980 to 1279 | 101.6 to 101.7 | 17.13 (from A) |
| esmaj_cel2_1 | typ_1p20V_25C | A 3.34, B 3.82 | 92 to 134 (every state) | none | 17.94 (from A) |
| esmaj_cel2_1 | slow_1p08V_125C | A 3.23, B 3.71 | 375 to 646 (every state) | none | 14.33 (from A) |

At the slowest input transition (2.5 ns) with the least load, the voter's rising delay (47 ps at typ) is shorter than at a fast one, while its falling delay grows to 439 ps. The two correct inputs already hold QB against the moving one, so QB turns when the moving input is still far from mid-rail on one edge and only late on the other. The tables keep what ngspice gives.

The Schmitt trigger output of esmaj_atmrst_1 is slower and weaker than the inverter of esmaj_atmr_1. Its series stacks drive the load, and while X rises the feedback device MP6 still pulls P1 down, so the rising output is slow at a large load: at slow_1p08V_125C with the grid's largest load it had not reached its rail by the end of the corner run's first window (see Method).

The characteriser's command of `make lib`, run on two cores (`taskset -c 4,5` with `--jobs 2`), took 95.4 s for esmaj_atmr_1 and esmaj_cel2_1 at both corners. esmaj_atmrst_1 alone took 175.7 s with `--jobs 2` (no taskset, with one lclayout run sharing the eight-core machine) and 71.9 s with `--jobs 7`. The summed run time of each cell's ngspice processes was:

| Cell | typ_1p20V_25C (s) | slow_1p08V_125C (s) |
|---|---|---|
| esmaj_atmr_1 | 49.3 | 66.1 |
| esmaj_atmrst_1 | 138.7 | 196.0 |
| esmaj_cel2_1 | 32.5 | 37.2 |

## Comparison with hand values

tests/test_char_hand.py compares each kind of figure that the sign-off does not re-simulate once with a hand calculation or a second, independently written ngspice deck (tests/cases/char/), on esmaj_atmr_1 at typ_1p20V_25C unless another cell is named. The values below are from that file's run on the committed Liberty file.

| Figure | Hand value or second deck | Liberty | Tolerance |
|---|---|---|---|
| Capacitance of pin A | 1.817 fF, from the gate, overlap and fringe capacitance of the PSP model parameters of the kit plus the extracted wiring on A | 1.830 fF | 25% |
| Leakage, A high with B and C low | 1.41835e8 pW, own operating point | 1.41835e8 pW | 1% |
| Leakage of esmaj_cel2_1, A high, B low, Q high | 120.541 pW, own operating point | 120.541 pW | 1% |
| Supply energy of a rise and a fall at 0.174 ns and 108 fF | 158.912 fJ, own transient | 158.903 fJ (load 155.520, rise -2.254, fall 5.637) | 1% |
| cell_rise and cell_fall of A at 0.6408 ns and 39 fF | 383.26 and 473.31 ps, own transient | 383.26 and 473.32 ps | 1% or 1 ps |

The energy case also checks each edge within 0.1 fJ, so that rise_power and fall_power cannot be exchanged, and shows that the sum would miss by far more than its tolerance with the load's C V2 left out or counted twice. The hand sum of the pin capacitance takes the gate length that the kit's model uses for capacitance, which is much shorter than the drawn 0.13 um. The drawn W times L would give about 1.8 times the simulated value.

tests/test_char.py covers the characteriser's own logic: the pick of the slowest side state in both orders, points past the grid, missing and garbled ngspice output, a failed simulation, an output that does not settle, a failed delay measure on an unsettled output (run again with its window doubled) and on a settled one (which fails), the energy and capacitance of one point against hand figures, and the Liberty reader, which refuses a file with any one group removed.

## Contention margin bench

benches/margin.py is the sign-off's command bench for the row margin_atmr_1. It runs the sizing sweep of doc/sizing.md on the extracted netlist that the sign-off gives it, over the same 45 conditions, and prints `contention_mv`. It sweeps its own process corners, so the bench is marked `no_corners`. On the current layout it gives 286.4 mV (`signoff run signoff/esmaj.toml --only spec`). A copy of the extracted voter with the nmos of input C removed gives -139.7 mV (tests/test_char.py).
