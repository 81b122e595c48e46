# Esmaj

Esmaj is a library of radiation-hardened voters, voter-based latches and C-elements for the IHP SG13G2 process. The cells are row cells on the kit's CoreSite and abut the kit's own cells (sg13g2_stdcell). They follow the voters and latches of "Cost-Effective and Highly Reliable Circuit Components Design for Safety-Critical Applications" (Yan et al.) and the C-elements of "Hardening Self-Timed Circuit Indication against Soft Errors" (Stepchenkov et al.), re-sized for SG13G2 at 1.2 V.

Each cell is laid out on GatPoly and Metal1 alone by a klayout.db generator of its own, which takes every net from the cell's schematic, finished on a template measured from the kit's cells, and judged by the sign-off command `signoff`. No cell has Metal2, so a block's router reaches every pin. lclayout, on a technology file that is read from the kit's rule deck, is tried on every cell outside CI.

## Cells

| Cell | Function | Width | State |
|---|---|---|---|
| esmaj_atmr_1 | X = maj(A, B, C), ATMR voter | 7 sites | drawn by its generator |
| esmaj_atmrst_1 | X = maj(A, B, C), ATMR voter with a Schmitt trigger output | 11 sites | drawn by its generator |
| esmaj_atmrl_1 | Q = D while GATE is high, ATMR latch of three transmission-gate latches, each with its own input buffer | 48 sites | drawn by its generator |
| esmaj_cel2_1 | Q+ = A·B + Q·(A + B), static C-element | 9 sites | drawn by its generator |

The other cells of the plan are listed in signoff/pending until they are built.

## Usage

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2 0.3.0), OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Python 3.11 and 3.12, ngspice, Magic, Netgen, KLayout, OpenROAD, Icarus Verilog and the sign-off command `signoff` on the PATH. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, build the library with

    make

and run the tests and the sign-off with

    make check

`make venv` creates the project's Python 3.11 environment in .venv and lclayout's Python 3.12 environment in .venv-layout, both with the pinned lclayout 0.0.18 and klayout 0.29.12 (constraints.txt). `make` then draws every cell with its generator into build/gds, writes the LEF into build/lef, extracts the cells with `signoff extract`, characterises them into build/lib at the typical and slow corners, and writes the Verilog models into build/verilog.

## Flow steps

| Target | What it does |
|---|---|
| `make layout` | draws each cell with cells/NAME/layout.py and the nets of cells/NAME/NAME.cdl into build/gds/NAME.gds |
| `make lclayout-trial` | tries lclayout on every cell, outside CI, and writes the outcome to doc/layout.md |
| `make place CELL=NAME` | places a cell that has no generator with lclayout and writes its positions to cells/NAME/placement.json |
| `make lef` | writes build/lef/esmaj.lef from the layouts, with antenna areas measured from them |
| `make pin-access` | places every cell between kit cells in OpenROAD and requires two access points on every signal pin |
| `make extract` | writes build/extracted/NAME.spice with `signoff extract`, the netlists that the characteriser and the sign-off simulate |
| `make drivers` | extracts the kit cells sg13g2_buf_1, sg13g2_buf_4 and sg13g2_inv_1, which drive and load the latch in benches/driven.py |
| `make lib` | characterises every cell with ngspice at typ_1p20V_25C and slow_1p08V_125C into build/lib/esmaj_CORNER.lib (doc/characterisation.md) |
| `make verilog` | writes the models build/verilog/NAME.v, with specify delays from lib/esmaj_typ_1p20V_25C.lib |
| `make sizing` | runs the schematic sizing sweep over 45 process, voltage and temperature conditions, and the schematics' delays |
| `make delay` | extracts the cells and the kit cells with `signoff extract` and measures their delays beside the NAND TMR voter's |
| `make test` | runs pytest on every core and lists the ten slowest tests |
| `make signoff` | runs `signoff run signoff/esmaj.toml` on what was just built |

A generator commits only the order of the devices in each row and the wiring between the rows by net name, and reads every device's nets, type and width from the schematic. A changed schematic is drawn through the same order and wiring, or the build stops with the names of the devices or nets that the committed order or wiring cannot hold (doc/layout.md).

When a layout changes, copy build/lef/esmaj.lef to lef/esmaj.lef, build/lib/*.lib to lib/ and then, after `make verilog`, build/verilog/*.v to verilog/, and commit the three. The sign-off holds the committed LEF and Verilog models equal to the rebuilt ones, and the committed Liberty files within 1% of the rebuilt ones. The rows margin_atmr_1, margin_atmrst_1 and margin_atmrl_1 are measured by benches/margin.py, the rows hysteresis_atmrst_1 and hysteresis_atmrst_1_stated by benches/hysteresis.py, the rows driven_atmrl_1_gate_q, driven_atmrl_1_hold and driven_atmrl_1_hold_optimism by benches/driven.py, the rows between_atmr_1, between_atmrst_1, between_atmrl_1 and between_cel2_1 by benches/between.py, and the row between_constraints_atmrl_1 by benches/between_constraints.py, which signoff runs on the extracted cells. The fault entry tests/faults/atmrst_feedback_cut.patch cuts the Schmitt trigger's feedback in a copy of the project, and signoff requires it to fail hysteresis_atmrst_1_stated. The fault entry tests/faults/atmrl_d_gate_swap.patch swaps D and GATE of esmaj_atmrl_1 in its schematic and its layout's wiring, and signoff requires it to fail logic on that cell.

## Documents

- doc/layout.md describes the technology file, the template and the layout steps.
- doc/sizing.md gives the chosen device sizes and the sweep that chose them.
- doc/hysteresis.md describes the hysteresis bench and the stated least hysteresis of esmaj_atmrst_1.
- doc/characterisation.md describes the Liberty files and how they are measured.
- doc/design_review.rst is the review table of the architecture.
