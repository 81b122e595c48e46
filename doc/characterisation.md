# Characterisation

## Overview

The Liberty files lib/esmaj_typ_1p20V_25C.lib (tt, 1.20 V, 25 C) and lib/esmaj_slow_1p08V_125C.lib (ss, 1.08 V, 125 C) are written by `python -m esmaj.char` from ngspice runs. Every run simulates the netlist that `signoff extract` writes for the cell (build/extracted/NAME.spice), which is the netlist that the sign-off simulates too, with the kit's sg13_lv_nmos and sg13_lv_pmos models of the corner. The thresholds (50% for delay, 20% and 80% for slew), the slew derate and the index values are read from the kit's own Liberty file of the same corner. The delay, transition and energy tables keep every index value of the kit's 7 by 7 tables and split the kit's two widest steps, so they are 8 by 10, and the setup, hold and pulse width tables split the kit's 4 by 4 and 4 values where the latch's figures bend, so they are 8 by 9 and 9 (see Index values below). The Verilog models in verilog/ take their specify delays from the typical file.

The sign-off re-simulates the tables at chosen points (the `arcs` check), so the characteriser and the sign-off must agree on the input waveform. Every input edge is a straight rail-to-rail ramp, which lasts the table's slew divided by 0.6, and the load is an ideal capacitor on the output.

## Usage

    make lib

This target runs `signoff extract` on the cells when their layout has changed, then characterises every cell at both corners into build/lib. The sign-off holds the committed files in lib/ equal to the rebuilt ones within 1%, so copy build/lib/*.lib to lib/ and run `make verilog` whenever a cell or its extraction changes. The characteriser can be called by hand:

    python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C \
        --netlists build/extracted --lef build/lef/esmaj.lef --out-dir build/lib esmaj_atmr_1 esmaj_atmrst_1 esmaj_atmrl_1 esmaj_cel2_1

The cell's area comes from the LEF, and its function and ports from esmaj.views.verilog and the schematic. build/char/record.json lists the side state that each arc was swept with, the delays of every side state at the four grid corners, and the run time of each cell at each corner.

## Method

Each arc is an input pin with the output. The characteriser lists, from the cell's function, every state of the other inputs (the side state) under which an edge of the pin moves the output, and the sense of the arc. For a C-element the side state of a rising output differs from that of a falling one (B high for A to raise Q, B low for A to lower it), and the run moves the side inputs between the two edges, in an order that keeps the output where it is.

Two ngspice processes in turn, each with one thread and its own folder, handle one arc at one corner. The first runs every side state at the four corners of the grid. The second sweeps the side state that was slowest at most of those corners over all 80 grid points, in a control loop that alters the load capacitor and the input ramps between transients, so the models are loaded once. The sign-off requires each table to be the delay of the slowest side state, within 5% or 2 ps.

Each grid point is one transient with a rising and a falling output edge. The window of each edge is the input ramp plus twice the delay and three slews of the corner runs, interpolated in slew and load, plus 50 ps. The corner runs step at most 10 ps. A point of the sweep steps at most a tenth of its quicker output transition as interpolated from the corner runs, between 1 ps and 10 ps, because a 10 ps step made the fast output edges about 1 ps slower: esmaj_atmr_1's rise_transition at 0.0186 ns and 1 fF at typ_1p20V_25C was 25.50 ps with a 10 ps step, 24.62 ps with 2 ps and 24.56 ps with 0.25 ps, while delays moved by at most 0.15 ps (runs of the design review of the index values, on the extracted cell). Each transient stops at a whole number of 10 ps steps, at least one step after its last window. The output must be within 2% of its rail when each window starts. Where it has not reached its rail by the end of a window, the run is repeated with that point's windows doubled, at most three times, and then the cell fails. The delay and slew measures of such a point find no crossing, so ngspice reports them as failed, and only those two may fail. A delay or slew that was not measured although the output reached its rail, any other failed measure, an ngspice error or a missing figure fails the cell. The corner runs start from a window of the input ramp, 0.3 ns and 20 kOhm times the load and 5 fF, which is too short for the rising output of esmaj_atmrst_1 at the largest load at slow_1p08V_125C: its 50% crossing came 4.3 ns after the input, but the output had not reached its rail when the 6.4 ns window ended, so that point ran again with its window doubled. The number of processes that run at once follows `nproc`.

### Index values

OpenSTA reads a table by bilinear interpolation between its index points, so the index must be dense where a figure bends. The kit's load index steps from 1 fF straight to 23.4 fF, a ratio of 23.4, which holds the loads of one to three gates. At slow input transitions a voter's output follows its input ramp, and its delay grows with the load roughly as a square root, which a straight line over that step misses by up to 18% of ngspice's figure (benches/between.py, see Between the index points). The kit's first input transition step, 0.0186 to 0.0966 ns, a ratio of 5.2, bends the output transition at the least loads. The kit's constraint index, the same for D, for GATE and for the pulse width, steps from 0.0186 ns straight to 0.51636 ns, a ratio of 27.8, which holds nearly every transition that a block gives a latch's pins. Inside it the setup, hold and pulse width of esmaj_atmrl_1 grow steeply at first and then flatten. The hold of D rising is also small where GATE's edge is slow (-11.5 ps at slow_1p08V_125C with D at 0.0362 ns and GATE at 2.5074 ns), so the 2 ps floor of the allowance binds there, and it bends along GATE's transition in the kit's two slow steps as well.

esmaj.char.table_grid therefore keeps the kit's values and splits the wide steps into equal ratios, rounded to 0.1 ps and 0.1 fF. The delay, transition and energy indexes split each step wider than a ratio of 2.5 into ratios no wider. D's index (constrained pin) splits the same steps into ratios of at most 2.0. GATE's index (related pin) and the pulse width's split every step wider than a ratio of 1.9, into two at least and into ratios of at most 2.5:

| Index | Values |
|---|---|
| input transition (ns) | 0.0186, **0.0424**, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output load (pF) | 0.001, **0.0022**, **0.0048**, **0.0106**, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| D's transition (ns) | 0.0186, **0.0362**, **0.0703**, **0.1366**, **0.2656**, 0.51636, 1.263, 2.5074 |
| GATE's transition, and the pulse width's (ns) | 0.0186, **0.0427**, **0.098**, **0.225**, 0.51636, **0.8076**, 1.263, **1.7796**, 2.5074 |

The added values are in bold. Every other step of the kit's delay indexes is at most a ratio of 2.0, and D's two last steps are ratios of 2.45 and 1.99. The templates are delay_8x10, energy_8x10, constraint_8x9 and width_9. With these indexes every setup, hold and pulse width table holds between its index points within 0.82 of its allowance at both corners (benches/between_constraints.py, see Between the index points). The grid corners, and so the corner runs and the pin capacitance at the least slew and load, are the kit's. The Verilog specify delays stay at input transition 0.0966 ns and load 0.0234 pF, found by value (entry (3, 5)).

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

The figures below are from `make lib` on the current layouts, read from the committed Liberty files. Delays are at input transition 0.0966 ns and load 23.4 fF, the kit's second index values (entry (3, 5)), which is also the point that the Verilog specify blocks take.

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
| esmaj_atmr_1 | typ_1p20V_25C | A 1.83, B 1.95, C 2.22 | 124 to 146 | 138.0 to 141.8 | 7.05 (from A) |
| esmaj_atmr_1 | slow_1p08V_125C | A 1.79, B 1.91, C 2.19 | 594 to 801 | 67.9 to 70.8 | 6.08 (from A) |
| esmaj_atmrst_1 | typ_1p20V_25C | A 2.34, B 2.50, C 2.67 | 186 to 244 | 197.2 to 210.3 | 21.65 (from A) |
| esmaj_atmrst_1 | slow_1p08V_125C | A 2.29, B 2.44, C 2.62 | 980 to 1279 | 101.6 to 101.7 | 17.06 (from A) |
| esmaj_cel2_1 | typ_1p20V_25C | A 3.34, B 3.82 | 92 to 134 (every state) | none | 17.86 (from A) |
| esmaj_cel2_1 | slow_1p08V_125C | A 3.23, B 3.71 | 375 to 646 (every state) | none | 14.30 (from A) |

At the slowest input transition (2.5 ns) with the least load, the voter's rising delay (47 ps at typ) is shorter than at a fast one, while its falling delay grows to 439 ps. The two correct inputs already hold QB against the moving one, so QB turns when the moving input is still far from mid-rail on one edge and only late on the other. The tables keep what ngspice gives.

The Schmitt trigger output of esmaj_atmrst_1 is slower and weaker than the inverter of esmaj_atmr_1. Its series stacks drive the load, and while X rises the feedback device MP6 still pulls P1 down, so the rising output is slow at a large load: at slow_1p08V_125C with the grid's largest load it had not reached its rail by the end of the corner run's first window (see Method).

The characteriser's command of `make lib`, run on two cores (`taskset -c 4,5` with `--jobs 2`), took 95.4 s for esmaj_atmr_1 and esmaj_cel2_1 at both corners. esmaj_atmrst_1 alone took 175.7 s with `--jobs 2` (no taskset, with one lclayout run sharing the eight-core machine) and 71.9 s with `--jobs 7`. The summed run time of each cell's ngspice processes was:

| Cell | typ_1p20V_25C (s) | slow_1p08V_125C (s) |
|---|---|---|
| esmaj_atmr_1 | 49.3 | 66.1 |
| esmaj_atmrst_1 | 138.7 | 196.0 |
| esmaj_cel2_1 | 32.5 | 37.2 |

## Latches

esmaj_atmrl_1 is written in the form that the kit uses for sg13g2_dlhq_1. Q has the function IQ, a latch group (IQ, IQN) names D as data_in and GATE as enable, and GATE is marked `clock : true`. No statetable is written for a latch. The groups are listed below.

| Group | Pin | Timing type | Tables | Template |
|---|---|---|---|---|
| D to Q | Q | combinational, positive_unate | delay, slew and energy | delay_8x10, energy_8x10 |
| GATE to Q | Q | rising_edge, non_unate | delay, slew and energy | delay_8x10, energy_8x10 |
| setup | D, related to GATE | setup_falling | rise_constraint (D rising), fall_constraint (D falling) | constraint_8x9 |
| hold | D, related to GATE | hold_falling | rise_constraint, fall_constraint | constraint_8x9 |
| pulse width | GATE, related to GATE | min_pulse_width | rise_constraint (a high pulse) | width_9 |

The templates constraint_8x9 (constrained and related pin transition) and width_9 (constrained pin transition) take the index values of the kit's CONSTRAINT_4x4 and mpw_CONSTRAINT_4x4 of the same corner (0.0186, 0.51636, 1.263 and 2.5074 ns) with their wide steps split (see Index values). They are written only into a library that holds a latch, so a library without one is unchanged. `check_library` refuses a latch whose setup, hold or pulse width group, one of their tables, the latch group, its data or enable pin, the clock attribute or the rising_edge type of the GATE arc is missing (tests/test_char_latch.py).

esmaj.char finds a latch from its function in esmaj.views.verilog: a two-input cell whose output follows one pin while the other is high and holds while it is low. Its storage nodes must be listed in esmaj.char.STORAGE (N1, N2 and N3 for esmaj_atmrl_1), and a latch with none listed fails. The leakage runs set every storage node to the stored level and check it, as well as Q, because Q feeds none of the latch loops.

### Arcs

D to Q runs with GATE high, as any combinational arc does. For GATE to Q, one GATE edge moves Q either way, so both measured windows have GATE rising. Each transient starts with GATE high and D low, which sets Q low. GATE then falls, D rises while GATE is low, and the first window opens GATE, which raises Q. GATE falls again, D falls, and the second window opens GATE, which lowers Q. D moves only while GATE is low, so Q holds between the windows. The side state of each edge is D high for a rising Q and D low for a falling one. A side state that this bench cannot reach, where the opening edge would leave Q as it is, fails the characterisation with the side state named.

GATE's rise capacitance comes from its opening edges. Its fall capacitance comes from the charge of each closing edge over 300 ps, at the least slew and load, with Q held low and held high.

### Setup and hold

Setup and hold are taken against the 50% point of GATE falling, with D's 50% point as the data time. Both ramps are straight rail-to-rail ramps of the table's transition over 0.6, as for the delay tables. Each run starts with GATE high and D at the old level, and the three storage nodes must hold the old level before the first edge, otherwise the cell fails. The nodes are judged 0.5 ns after the later of the two ramps has ended, and each counts at a rail within 10% of VDD.

| Storage nodes when judged, and Q on the way | Outcome | Setup run | Hold run |
|---|---|---|---|
| N1, N2 and N3 all at the new level | captured | works | fails |
| all three at the old level, and Q never half its swing from the old level | missed | fails | works |
| all three at the old level, but Q moved half its swing or more on the way | disturbed | fails | fails |
| any other mix, or a node between the rails | split | fails | fails |

Q alone is not enough, because it shows only the voted result, so a split with two nodes right would pass on Q. A split therefore counts as a failure to capture for setup and as a failure to keep the old level for hold. Q is also watched from the first edge to the judgement, because a data edge that arrives while GATE is still high moves Q through the open latches even where all three storage nodes fall back to the old level once GATE has closed. signoff's arcs check counts such a run as a hold that fails ("an output that should stand moves"), and so does the characteriser. A first characterisation that judged the storage nodes alone gave a hold of D rising of -356 ps at D transition 1.263 ns and GATE transition 18.6 ps at typ_1p20V_25C, where Q rose all the way, and signoff's arcs check failed it at both corners. Setup is the least D-to-GATE time at which the latch captures, and hold is the least GATE-to-D time at which it keeps the old level. Hold is negative where D may change before GATE has fallen.

A hold run with hold -h is the same transient as the setup run with setup h, judged against the other level. The setup search at a grid point therefore brackets its hold. The setup that captured is a hold that fails, and the greatest setup whose storage nodes all missed is a hold that works. Only where no such run exists is the hold bracket simulated, from -setup to three resolutions above it.

### Bisection

Every search is a bisection on one value of one grid point. It converges when its bracket is no wider than 1 ps, or than 2% of both ends where they have one sign. The first grid point of a table starts from a wide bracket (-0.5 to 0.5 ns for setup, 5 ps to 0.5 ns for the pulse width). Every later point takes its bracket from the points already found:

| Grid point | Guess | Bracket on each side of the guess |
|---|---|---|
| inside the grid | the plane through its three lower neighbours | half the larger step between those neighbours |
| third or fourth along the first row or column | the last neighbour moved by half the slope of the last two | half the distance from the last neighbour |
| second along the first row or column | its one neighbour | a quarter of the first bracket |

Every bracket spans at least eight resolutions on each side. Both ends are run first. An end on the wrong side moves the bracket past it and doubles its width. A search may take two runs for the ends, the halvings down to the finest resolution inside its bracket, and three runs more. The second to sixth moves past an end add two runs each, one for the move and one for the halving of the doubled bracket. A hold search can need several moves, because its bracket of three resolutions above -setup can lie below a split region where the three latches disagree. On the extracted latch the hold of D rising at slow_1p08V_125C with D at 0.0186 ns and GATE at 2.5074 ns needed four moves past a split region of some 85 ps. A search that has not converged when its runs are spent fails the cell, with its runs listed. The reported value is the working end of the last bracket, so it errs towards the safe side by at most one resolution.

Each table of one data level (setup and hold, or the pulse width) is searched in one ngspice process that runs in pipe mode (`ngspice -p`). The models load once, and each run alters the two sources, runs one transient and measures the storage nodes. The transient of each run ends 0.5 ns after its last edge, so its length follows the grid point and the value tried. The record beside the Liberty files (build/char/record.json) lists every run of every search, with the value tried and whether it worked, and the time of each task.

### Pulse width

The pulse width is the least width of a GATE high pulse, from its rising 50% point to its falling 50% point, that loads a new level into all three storage nodes. The latch first holds the other level (GATE high, then closed), D moves to the new level while GATE is low, and one pulse follows with both edges at the table's transition. A pulse shorter than its ramp is a triangle that stops short of the rail (at 0.51636 ns a 194 ps pulse peaks at 0.75 V). The width is searched for loading a 1 and for loading a 0, and Liberty takes the larger at each transition.

### Results

The figures below are from the characteriser's command of `make lib` with `--jobs 6`, on the eight-core machine while other runs shared it, on the extracted netlist of esmaj_atmrl_1. The constraints are at entry (6, 5) of constraint_8x9 (D and GATE transition 0.51636 ns), the pulse width at entry 5 of width_9 (0.51636 ns), and the delays at entry (3, 5) of delay_8x10 (input transition 0.0966 ns, load 23.4 fF). The kit's figures of sg13g2_dlhq_1 at the same transitions and loads are from its Liberty files of the same corners.

| Figure | esmaj_atmrl_1 typ_1p20V_25C | esmaj_atmrl_1 slow_1p08V_125C | sg13g2_dlhq_1 typ_1p20V_25C | sg13g2_dlhq_1 slow_1p08V_125C |
|---|---|---|---|---|
| setup, D rising (ps) | 194.1 | 291.3 | 191.0 | 280.1 |
| setup, D falling (ps) | 331.0 | 477.1 | 33.1 | 63.7 |
| hold, D rising (ps) | -177.6 | -258.2 | -173.2 | -252.1 |
| hold, D falling (ps) | -321.0 | -460.2 | -25.5 | -50.9 |
| GATE high pulse width (ps) | 295.4 | 426.0 | 852.1 | 852.1 |
| D to Q, rise and fall (ps) | 282.5, 304.9 | 436.6, 479.1 | 276.8, 246.2 | 417.1, 373.1 |
| GATE to Q, rise and fall (ps) | 268.1, 262.4 | 411.4, 413.0 | 250.9, 251.6 | 377.3, 384.5 |
| D capacitance (fF) | 9.80 | 9.61 | 2.28 | 2.13 |
| GATE capacitance (fF) | 17.24 | 17.06 | 2.28 | 2.13 |
| cell_leakage_power (pW) | 643.9 | 3411.0 | 368.5 | 1700.6 |

The setup of D falling grows with the transitions faster than that of D rising (529.2 against 334.2 ps at 2.5074 ns for both D and GATE at typ), so at slow edges a new 0 must reach D well before GATE's 50% point. Why the falling data edge needs more time was not studied. The kit's pulse widths of sg13g2_dlhq_1 at the three slower transitions are 99% of the ramp (0.852 ns against 0.861 ns at 0.51636 ns), where esmaj_atmrl_1 loads with a pulse that stops short of the rail. D drives the six gates of the three input buffers and runs the length of the 48-site cell, which gives its 9.8 fF. GATE drives the three GATEB inverters, the transmission gates and the clocked feedback devices.

The same run of the characteriser on all four cells took 570.4 s on six jobs, while other runs shared the machine, and esmaj_atmrl_1 took 1046.1 s (typ_1p20V_25C) and 1112.1 s (slow_1p08V_125C) of ngspice runs, against 87.2 and 127.2 s for esmaj_atmr_1 and 162.7 and 227.1 s for esmaj_atmrst_1. On two cores (see Time on two cores) each ngspice process of the latch took, at typ_1p20V_25C and slow_1p08V_125C:

| Task | typ_1p20V_25C (s) | slow_1p08V_125C (s) |
|---|---|---|
| setup and hold, D rising | 372.7 | 341.8 |
| setup and hold, D falling | 296.0 | 294.9 |
| pulse width, loading 1 and loading 0 | 28.6 and 31.7 | 21.6 and 24.1 |
| D to Q, corners and sweep | 134.5 | 154.2 |
| GATE to Q, corners and sweep | 162.4 | 180.9 |
| leakage | 0.9 | 0.9 |

A setup search took 6.9 to 7.0 runs a grid point on average (at most 12), and a hold search 2.9 to 5.5 runs (at most 12, where it moved past a split region, see Bisection). The pulse width searches took 63 to 67 runs over their nine points.

A run of the characteriser on all four cells wrote esmaj_atmr_1, esmaj_atmrst_1 and esmaj_cel2_1 equal, cell by cell, to the Liberty files that were committed before the latch's input buffers, at both corners, and their Verilog models are unchanged.

### Time on two cores

On two cores (`taskset -c 0,1 python -m esmaj.char --corner typ_1p20V_25C --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/esmaj.lef --jobs 2 esmaj_atmrl_1`, with the other work of the machine kept off those cores), the latch alone took 1056.8 s with the 8 by 10 delay tables and the 8 by 9 constraint tables, of which 1026.9 s (typ_1p20V_25C) and 1018.5 s (slow_1p08V_125C) were ngspice runs. The three combinational cells took 404.9 s together by the same command, in a run before the constraint indexes were split, which leaves their tables as they are. From these, the characterisation of all eleven cells of the plan on two cores is projected as below. The figures of the cells not drawn yet are estimates, scaled by their arcs, side states and devices from the measured cells.

| Cells | Basis | Time on two cores (s) |
|---|---|---|
| esmaj_atmr_1, esmaj_atmrst_1, esmaj_cel2_1 | measured | 405 |
| esmaj_atmrl_1 | measured | 1057 |
| esmaj_atmr_2, esmaj_setflt_1 | as esmaj_atmr_1, and one arc | 185 |
| esmaj_aqmr_1, esmaj_aqmrst_1 | five inputs with more side states, 2.5 times their ATMR cells | 795 |
| esmaj_atmrlst_1 | the latch with a Schmitt trigger output, 1.15 times the latch | 1215 |
| esmaj_aqmrl_1 | five latches with their input buffers, 82 devices against 50, 1.63 times the latch | 1720 |
| esmaj_tmrdff_1 | about 68 devices with an input stage in each master, and constraints against both clock edges, 2.14 times the latch | 2260 |
| All eleven cells | | about 7,640 (127 min) |

The rest of CI (installation, layout, extraction, pytest and signoff) took 546 s with four cells in the CI run of commit 5acef1f on two cores, whose characterisation took 476.1 s and whose whole run took 1022 s. At some 165 s more for each cell, as the latch added in the CI run of commit 35cb27e, the rest would reach about 28 minutes with eleven cells, and the block flow and the fault builds add about 8 minutes. benches/between.py took 1190 s of processor time for the four cells at both corners on eight cores; scaled by each cell's arcs and side-state pairings (six for an AQMR input against two for an ATMR input), it would take about 3,300 s on two cores with eleven cells. benches/between_constraints.py took 750 s for the latch at both corners on two cores (see Between the index points); scaled as the characterisation of the four sequential cells, it would take about 4,440 s. That brings the projection to about 290 minutes on two cores. That passes 50 minutes, so the characteriser's speed, and the bench's cost for the AQMR cells, come before the next sequential cell. Two measures were sized and not applied: a 20 ps step for the constraint runs cut one table from 51 s to 31 s on the schematic, but moved values by up to one resolution (3% at 33 ps), and narrower windows for the delay sweeps, which take about half of the latch's time and nearly all of the combinational cells', would change the committed figures of the other cells.

### Comparison with own decks

tests/test_char_hand.py checks one setup and the pulse width of esmaj_atmrl_1 at typ_1p20V_25C against two decks of its own (tests/cases/char/atmrl_setup_tt_1p20V_25C.cir and atmrl_width_tt_1p20V_25C.cir). They draw every edge with a behavioural source, step at most 2 ps, and read N1, N2 and N3 1 ns after the last edge. On the extracted netlist (`pytest tests/test_char_hand.py -k latch -s`) they gave:

| Figure | Liberty | At 110% | At 70% |
|---|---|---|---|
| setup of D rising at D and GATE transition 0.51636 ns | 194.12 ps | all three storage nodes at 1.200 V (captured) | all three at 0.000 V (missed) |
| GATE pulse width at 0.51636 ns, two copies loading 1 and 0 | 295.37 ps | both copies loaded, GATE peak 0.826 V | neither copy loaded, GATE peak 0.743 V |

tests/test_char_latch.py covers the bisection (a boundary inside the bracket, just past each end, a search that runs out of steps, a bracket far from the boundary, reversed or garbled brackets and answers), the bracket of each kind of grid point and a missing neighbour, the hold bracket from the setup runs, the judgement of the three storage nodes (every split in both orders, a node between the rails, a missing or garbled node), hold brackets that move twice and five times and converge and one that moves eleven times and fails, the output's excursion just short of and at half its swing from either level and a hold or setup run whose output moved (disturbed), a bench that did not start from the old level, an ngspice session whose model is missing, the probes' edge times, the larger pulse width in both orders, the latch's arcs, the GATE bench's order of edges, an unreachable GATE side state, and the Liberty and Verilog writers.

### With kit cells on the pins

The Liberty tables hold the side pin with an ideal source and drive the related pin with a ramp, so they assume that the latch's timing does not depend on what drives its pins. benches/driven.py checks this with the kit's own cells, on the extracted latch and the extracted kit cells that `make drivers` writes (build/extracted/sg13g2_buf_1.spice, sg13g2_buf_4.spice and sg13g2_inv_1.spice). signoff runs it at both Liberty corners as the bench driven_atmrl_1. On two cores (`taskset -c 0,1 python benches/driven.py esmaj_atmrl_1 --corner CORNER --netlist build/extracted/esmaj_atmrl_1.spice --jobs 2`) it took 19.0 s at typ_1p20V_25C and 19.4 s at slow_1p08V_125C.

| Figure | How it is measured | Compared with |
|---|---|---|
| GATE to Q, rising and falling | at the kit's seven index points from (0.0186 ns, 1 fF) to (2.5074 ns, 300 fF), entries (1, 1), (3, 5), (4, 6) and so on to (8, 10) of the delay tables, with GATE as the table's ramp, Q on the table's ideal load, and D moved while GATE is low and then held by sg13g2_buf_1, stepping by the characteriser's rule from the entry's transitions | the Liberty's value at that entry |
| hold of D rising and falling | the least offset of D's source edge after GATE's falling source edge at which all three storage nodes keep the old level and Q does not move half its swing, bisected to 0.5 ps, with sg13g2_buf_1 on D, sg13g2_buf_4 on GATE, both sources at 18.6 ps (20 to 80%), and one sg13g2_inv_1 on Q | the least offset that OpenSTA accepts, from its hold slack with these Liberty files, the kit's and the same netlist |

Each comparison may miss by 5% of the Liberty's delay or of the latch's hold, or by 2 ps where that is larger. The bench prints `gate_q_share` and `hold_share`, the largest miss of each kind as a share of its allowance, and the rows driven_atmrl_1_gate_q and driven_atmrl_1_hold hold each to at most 1. It also prints `hold_optimism_share`, the largest amount by which OpenSTA accepts D's edge earlier than the latch needs, as a share of the same allowance and 0 where it never does, which the row driven_atmrl_1_hold_optimism holds to at most 1. An optimistic hold can fail on silicon whatever the clock, and a pessimistic one costs only margin. The bench also prints the largest delay error in percent (`gate_q_error_pct`) and the optimism in ps (`hold_optimism_ps`).

On the current layout and the committed Liberty files (`python benches/driven.py esmaj_atmrl_1 --corner CORNER --netlist build/extracted/esmaj_atmrl_1.spice --jobs 3`) the bench gives:

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| GATE to Q at entry (3, 5), rise and fall (ps) | 268.0 and 262.4, against 268.1 and 262.4 | 411.1 and 413.0, against 411.4 and 413.0 |
| gate_q_share | 0.016 | 0.015 |
| hold of D rising, latch and OpenSTA (ps) | -103.8 and -96.0 | -170.4 and -155.6 |
| hold of D falling, latch and OpenSTA (ps) | -124.7 and -114.2 | -205.2 and -187.2 |
| hold_share | 1.69 | 1.75 |
| hold_optimism_share | 0 | 0 |

GATE to Q follows the Liberty within 0.3 ps at every entry, because D drives only the input buffers' gates and the buffers hold each transmission gate's side. OpenSTA never accepts a hold that the latch does not meet, but it is pessimistic by 7.8 to 18.0 ps (7.5% to 8.8%), so driven_atmrl_1_hold fails and stands in signoff/pending. Three parts make up the 7.8 ps of D rising at typ_1p20V_25C. A transient of the bench's own circuit, with both sources stepped, gives the buffers' delays: the kit's Liberty gives sg13g2_buf_4 9.1 ps more delay into GATE than its extracted netlist (72.8 against 63.7 ps) and sg13g2_buf_1 6.7 ps more into D, a net 2.4 ps. The hold table, read at the 0.0497 ns that OpenSTA gives D and the 0.0273 ns it gives GATE, gives -93.4 ps, where the searches of benches/between_constraints.py bisected to 0.5 ps at exactly those transitions give -93.9 ps, 0.6 ps more. The buffers' waveforms, against straight ramps of the same transition, give the remaining 4.8 ps. The bench's hold search and OpenSTA script, run on the extracted sg13g2_dlhq_1 with the kit's Liberty (storage node qint), find OpenSTA pessimistic by 2.3 to 12.9 ps (5.2% to 8.7%) at both corners, so the kit's own latch misses the same allowance.

tests/test_driven.py compares each kind of figure once with a second simulation or a hand sum on the extracted latch at typ_1p20V_25C. Its own decks (tests/cases/driven/) draw every edge with a behavioural source and step at most 2 ps. GATE to Q at entry (3, 5) must agree within 1% or 1 ps (267.8 and 262.4 ps in the deck). At the bench's hold of each D edge, its deck must keep the old level 2 ps later and lose it 2 ps earlier. OpenSTA's offset must agree within 0.5 ps with a hand sum from the Liberty tables, interpolated as OpenSTA does (-90.3 and -108.3 ps). The file also checks the hold's allowance taken from the latch's need, the optimism counted on the unsafe side only in both orders, the hold bisection inside, past either end and out of moves, OpenSTA reports that are missing, garbled or failed, and a missing netlist, corner, kit cell or Liberty group, and a cell that is no latch.

tests/test_bench.py checks what the two benches share (esmaj/bench.py): the allowance just inside and just past 5% and 2 ps, the worst share in both orders, a missing figure, and the corner, supply, netlist, cell and run folder taken from the options or signoff's variables.

### Power-up

Q is unknown at power-up: that of esmaj_atmrl_1 while GATE is low, and that of esmaj_cel2_1 while A and B differ. Their Verilog models therefore start with Q unknown (x), as the kit's sequential models do, so that a design that never writes them shows x in a gate-level simulation. tests/test_power_up.py powers up 16 copies of each extracted cell at each input vector that holds either value, from 0 V with a 1 ns supply ramp at typ_1p20V_25C with the kit's mismatch models, and an input tied high rises with the supply. esmaj_atmrl_1 came up with Q at 0 and at 1 with D high and GATE low, and with Q at 0 with both low. esmaj_cel2_1 came up with Q at 1 with A high and B low, and at 0 with A low and B high. The test fails a model that gives 0 or 1 at power-up where a copy came up with the other value.

esmaj_atmrl_1 can also come up with its three latches unlike. Q then shows the majority, and the cell draws the static current of one latch against two (129.6 uA at tt in doc/sizing.md, The ATMR latch esmaj_atmrl_1, Results) until GATE is first pulsed, which writes D into all three storage nodes. In the same test 22 of the 32 copies came up unlike and drew 103.3 to 137.0 uA. After one GATE pulse of 0.5 ns all three storage nodes of every copy held D, and no copy drew more than 17.02 nA.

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

## Between the index points

OpenSTA reads a table by bilinear interpolation at whatever input transition and load a block gives an arc, so each table must hold between its index points as well as on them. benches/between.py simulates every delay and transition table of a cell at the points midway (geometric mean) between each two neighbouring index values, in both directions at once, on the extracted cell under the Liberty's own conditions: straight rail-to-rail input ramps of the table's slew over 0.6, an ideal capacitor as the load, and the library's thresholds. At each point it runs every side state that lets the pin move the output, with the characteriser's plan of edges and its rules for windows and time steps, sized from the tables, takes the slowest delay of each edge with that side state's own transition, and compares both with the table read at that point by bilinear interpolation, as OpenSTA reads a table inside its index. Each comparison may miss by 5% of ngspice's figure, or by 2 ps where that is larger. The bench prints the worst point of each table, `share` (the largest miss as a share of its allowance), `error_pct` (that miss in percent of ngspice's figure) and `points`. signoff runs it at both Liberty corners as the benches between_atmr_1, between_atmrst_1, between_atmrl_1 and between_cel2_1, and the rows of the same names hold `share` to at most 1.

On the committed Liberty files (`python benches/between.py CELL --corner CORNER --netlist build/extracted/CELL.spice --jobs 8` on the eight-core machine, 63 points an arc) the bench gives:

| Cell | Worst point at typ_1p20V_25C | share | Worst point at slow_1p08V_125C | share |
|---|---|---|---|---|
| esmaj_atmr_1 | B to X cell_rise at 1.78 ns, 15.7 fF: 313.8 ps against 301.1 ps | 0.81 | B to X cell_fall at 1.78 ns, 15.7 fF: 631.7 ps against 612.0 ps | 0.62 |
| esmaj_atmrst_1 | C to X cell_rise at 1.78 ns, 15.7 fF: 621.6 ps against 605.4 ps | 0.52 | B to X fall_transition at 0.4594 ns, 3.25 fF: 121.7 ps against 124.1 ps | 0.41 |
| esmaj_atmrl_1 | GATE to Q cell_fall at 1.78 ns, 3.25 fF: 427.8 ps against 419.1 ps | 0.40 | GATE to Q cell_fall at 1.78 ns, 1.48 fF: 643.5 ps against 632.4 ps | 0.35 |
| esmaj_cel2_1 | B to Q fall_transition at 0.2394 ns, 1.48 fF: 43.1 ps against 44.1 ps | 0.46 | B to Q rise_transition at 0.4594 ns, 3.25 fF: 75.1 ps against 76.6 ps | 0.40 |

The bench took 8 to 48 s a cell and corner on eight cores, 1190 s of processor time for all four cells at both corners, of which the two voters took 674 s.

The bench samples each table at its geometric midpoints only, with the characteriser's time steps. A finer sweep at typ_1p20V_25C inside the first input transition step (eleven transitions from 0.0186 to 0.0966 ns and five loads from 1 to 2.2 fF), with esmaj.char's transients at a 1 ps step, found at most 0.74 of the allowance against these tables for esmaj_atmr_1 A to X (rise_transition at 0.066 ns and 1 fF: 26.5 ps against 28.0 ps), and at most 0.06 for each of esmaj_atmrl_1 GATE to Q and D to Q (a sweep script of the design review of the index values, run again on the committed tables; it is not part of the project).

tests/test_between.py compares the bench once with a second simulation: its own deck (tests/cases/between/atmr_between_tt_1p20V_25C.cir) draws A with a behavioural source, steps at most 2 ps, and runs each side state of esmaj_atmr_1 at typ_1p20V_25C at one of the bench's points. The test runs it at two of the bench's points: at the slowest input transition's midpoint with a load between two index values below 23.4 fF, where the delay bends most, and at the first point, where the output's edges are quickest and the time step matters most. Each of the four figures must agree within 1% or 0.5 ps: at 1.78 ns and 7.13 fF the bench gives 198.1, 286.8, 470.1 and 276.5 ps and the deck 198.1, 286.9, 470.1 and 276.6 ps, and at 0.0281 ns and 1.48 fF both give 60.6, 27.2, 70.8 and 31.7 ps (`pytest tests/test_between.py -k own_deck -s`). A hand sum checks the bilinear reading of the voter's own cell_rise at its first point between index values. The file also checks the slowest side state in both orders, and a Liberty file that is missing, lacks the cell, a timing group, a table or a threshold, has two timing groups from one pin, a garbled value, unequal thresholds or tables that differ in index. tests/test_bench.py checks what the two benches between the index points share (esmaj/bench.py): the allowance just inside and just past 5% of ngspice's figure and 2 ps, the midpoints of an index that is not positive and rising, the bilinear reading of a table of made-up values and the linear reading of a table over one index against hand sums, and a point outside either.

### Setup, hold and pulse width

benches/between_constraints.py does the same for a latch's setup, hold and pulse width tables. It takes setup and hold of D rising and falling at the points midway (geometric mean) between neighbouring index values along D's transition, along GATE's, and along both, and the high pulse width of GATE midway between the width table's index values. Each run is the characteriser's own (esmaj.char's probes and its judgement of the three storage nodes, see Setup and hold), on the extracted cell with the library's least load on Q, and the width is searched for loading 1 and loading 0 and the larger taken, as the table states. Each figure is compared with the table read at that point by bilinear interpolation (for the width, by a straight line), as OpenSTA reads it, and may miss by 5% of ngspice's figure or by 2 ps where that is larger.

Each figure is searched by bisection from a bracket around the table's figure, the widest whose every value lies within half its own allowance of the table's figure. Where both ends fall on their sides, the figure lies within half its allowance and the search ends there with the bracket's working end. Otherwise the bracket moves past the end on the wrong side as the characteriser's does, and the search ends when the bracket is no wider than an eighth of the allowance of the table's figure, or 0.5 ps. A hold run of -v is the setup run of v judged against the old level, so the setup runs of a point are taken as hold runs that were already made. A share above 0.5 is therefore bisected to an eighth of the allowance, and a share of at most 0.5 is that of the working end of a bracket within half the allowance. The reported figure errs towards the safe side, as the characteriser's does, so the miss of a table that is optimistic is never reported smaller in ps than it is. The bench prints the worst point of each table, `share` (the largest miss as a share of its allowance), `error_ps` (that miss in ps, the table's figure less ngspice's) and `points`, and writes every comparison to points.csv in its run folder. signoff runs it at both Liberty corners as the bench between_constraints_atmrl_1, and the row of the same name holds `share` to at most 1.

On the committed Liberty files (`taskset -c 0,1 python benches/between_constraints.py esmaj_atmrl_1 --corner CORNER --netlist build/extracted/esmaj_atmrl_1.spice --jobs 2`, and the other corner at once on two other cores, 183 points of each data level and 8 widths) the bench gives:

| Table | Worst point at typ_1p20V_25C | share | Worst point at slow_1p08V_125C | share |
|---|---|---|---|---|
| setup of D rising | D 0.0186 ns, GATE 0.1485 ns: 82.0 ps against 84.0 ps | 0.50 | D 0.0186 ns, GATE 1.01 ns: 121.4 ps against 118.5 ps | 0.48 |
| setup of D falling | D 0.02595 ns, GATE 0.8076 ns: 241.0 ps against 235.3 ps | 0.48 | D 0.1905 ns, GATE 1.263 ns: 482.6 ps against 471.1 ps | 0.48 |
| hold of D rising | D 0.8076 ns, GATE 1.78 ns: -173.2 ps against -167.1 ps | 0.71 | D 0.8076 ns, GATE 1.78 ns: -250.0 ps against -239.8 ps | 0.82 |
| hold of D falling | D 0.1905 ns, GATE 0.3409 ns: -240.4 ps against -233.3 ps | 0.59 | D 0.8076 ns, GATE 0.0427 ns: -392.5 ps against -378.6 ps | 0.71 |
| GATE high pulse width | 0.02818 ns: 86.9 ps against 84.8 ps | 0.48 | 1.01 ns: 602.0 ps against 587.6 ps | 0.48 |

Of the 740 figures at each corner, 727 at typ_1p20V_25C and 724 at slow_1p08V_125C lie within half their allowance. The bench took 367 s at typ_1p20V_25C and 383 s at slow_1p08V_125C on two cores.

tests/test_between_constraints.py compares the bench once with a second simulation, on the extracted latch at typ_1p20V_25C, with its searches bisected to 0.5 ps. At the second point between the index values along both D's and GATE's transition, the latch's own decks (tests/cases/char/atmrl_setup_tt_1p20V_25C.cir and atmrl_width_tt_1p20V_25C.cir, which draw every edge with a behavioural source and step at most 2 ps) must capture D rising on all three storage nodes 2 ps past the bench's setup and not 2 ps short of it, keep the old level with Q never half its swing from it 2 ps past the bench's hold and not 2 ps short of it, and load both levels with a GATE pulse 2 ps longer than the bench's larger width and not the larger one's level with a pulse 2 ps shorter. The file also checks the points along each index and both, the first bracket against a hand sum and as the widest that is decided, a bracket just inside and just past half the allowance, the resolution just at and past 0.5 ps, searches that end after their two ends, that move past either end, that take known runs and that cannot settle, setup and hold with their signs for both levels on a stand-in latch, the larger width in both orders and a missing level, the tables read at a point against hand sums, the report's worst point of each table, and a Liberty file that is missing, lacks the cell or is no latch, or lacks a hold, width or fall constraint group, has a garbled value or tables that differ in index.

## Contention margin bench

benches/margin.py is the sign-off's command bench for the row margin_atmr_1. It runs the sizing sweep of doc/sizing.md on the extracted netlist that the sign-off gives it, over the same 45 conditions, and prints `contention_mv`. It sweeps its own process corners, so the bench is marked `no_corners`. On the current layout it gives 286.4 mV (`signoff run signoff/esmaj.toml --only spec`). A copy of the extracted voter with the nmos of input C removed gives -139.7 mV (tests/test_char.py).
