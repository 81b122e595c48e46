Design review
=============

This is the project's table of review findings on the architecture. Each row gives the failing case that was shown, its severity, the fix that the design took, and the test or run that covers it. A row marked *not yet* names the part of the library that will carry its cover and is listed in signoff/pending until then.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - lclayout 0.0.18 crashed on every cell with klayout 0.30.12, in its notch filling (``region += shape``), after routing had finished. The same run with klayout 0.29.12 wrote the layout.
     - blocker
     - The environment pins klayout 0.29.12 and lclayout 0.0.18 (pyproject.toml and constraints.txt). An lclayout exception, a non-zero exit or an ERROR line in its log fails the build.
     - tests/test_layout.py lays out the test cell and2_case with lclayout from source in the pinned environment; ``make`` in .ci/run rebuilds every cell.
     - covered
   * - R2
     - A committed lclayout placement file records each transistor's nets, and lclayout refuses a netlist that differs ("Gate net mismatch in transistor N1"), so every planted fault would crash its build.
     - major
     - cells/NAME/placement.json holds column, row and a source-drain flip per device. esmaj.layout writes the current schematic's nets into a working copy before each run.
     - tests/test_layout.py rebuilds a copy of the test cell and2_case with two nets swapped from its committed positions. The same swap on the voter's lclayout positions does not settle and is a listed miss (M1 below). tests/test_generator.py::test_net_swapped_latch_passes_lvs rebuilds esmaj_atmrl_1 from the committed layout.py with the drain and source nets of its six feedback supply devices exchanged, and signoff's lvs passes; the generator turns each device back by the diffusion it shares, so the drawing does not change. The same swap on the six transmission-gate devices passes too, because each shares its storage node with a clocked feedback device in one diffusion. signoff's faults check rebuilds the latch alone with tests/faults/atmrl_d_gate_swap.patch.
     - covered
   * - R3
     - The injection formula as first written, I0 (exp(-t/0.1 ps) - exp(-t/3 ps)), is negative for every t > 0, so every strike would push its node towards the level it holds and every node would read as tolerant.
     - major
     - I(t) = I0 (exp(-t/tau_f) - exp(-t/tau_r)) with tau_r = 0.1 ps and tau_f = 3.0 ps, Q = I0 (tau_f - tau_r). Each run checks the injected charge within 1%, and each search must flip a known soft node below its ceiling.
     - pytest cases for the charge integral, the direction in both stored states and a broken deck, with the hardening study
     - not yet
   * - R4
     - With an end-of-run upset rule, a 30 fC strike on QB of an ATMR voter took X to 0.17 V for 39 ps and X ended correct, so every node of a stateless voter scored infinity.
     - major
     - A voter is upset by any crossing of VDD/2 at its output during the run. In the hardening study a latch or flop is upset by error retention. The locked hold rows count any crossing of VDD/2 at the output as an upset for every cell.
     - the hold benches (locked rows hold_*) and a pytest case where a strike on QB of esmaj_atmr_1 counts as an upset, with the hardening study
     - not yet
   * - R5
     - The open-input fault of esmaj_aqmr_1 cannot be caught by a double-node bench, because a stateless voter ends correct in both the clean and the faulty cell. The logic check gave X = 1.04 V where 0 was expected.
     - major
     - The fault entry fails logic on esmaj_aqmr_1's item.
     - signoff's faults check, with esmaj_aqmr_1
     - not yet
   * - R6
     - A 20 fC strike on a shared GATEB of a TMR latch opened all three transmission gates and the latch kept the wrong value at tt and ss.
     - major
     - Each latch has its own GATEB inverter. The node list holds every node with a drain in the cell, and strike times are swept across the clock edges. The flop's master-output window is listed as a miss.
     - the hardening study's node list and time sweep, and the rows hold_atmrl_1 and hold_tmrdff_1
     - not yet
   * - R7
     - At fs, 1.08 V and 25 C, QB of esmaj_aqmrst_1 sat at 0.664 V against an upper switching point of 0.688 V, and no input pmos width from 0.70 to 0.80 um cleared all 45 conditions. tt and ss cannot show this.
     - major
     - A sizing sweep over five process corners, 1.08 to 1.32 V and -40 to 125 C chooses the sizes, and a margin bench holds them on the extracted netlist against the locked 50 mV.
     - the schematic sweep of doc/sizing.md (``make sizing``) for esmaj_atmr_1, esmaj_atmrst_1 (with the Schmitt trigger's lower and upper switching points and its feedback devices among the swept sizes) and esmaj_cel2_1; benches/margin.py on the extracted netlist for the locked rows margin_atmr_1 (286.4 mV in ``signoff run``) and margin_atmrst_1 (155.0 mV in ``signoff run``), and tests/test_char.py, where a copy of the extracted voter with one input nmos removed gives -139.7 mV; the other margin_* rows come with their cells
     - covered for esmaj_atmr_1 and esmaj_atmrst_1; not yet for the cells not drawn
   * - R8
     - Characterisation as first planned takes about 106 minutes on 2 cores, against a 60-minute CI.
     - blocker
     - Windows sized to each grid point, a 10 ps maximum step, the slowest side state found at the grid's corners, bisection bracketed from the neighbouring point, all cores used. .ci/run prints the time of each step.
     - the step times printed by .ci/run; esmaj.char runs one process per arc and corner, finds the slowest side state at the grid's corners, sizes each window from those runs with a 10 ps maximum step, and characterised both cells at both corners in 95.4 s on 2 cores (doc/characterisation.md); the bisection comes with the latches
     - covered for the voter and the C-element; not yet for setup and hold
   * - R9
     - signoff gives each fault one core, and a fault that fails ``logic`` with no item re-simulates logic for every cell at both corners.
     - major
     - Each fault entry names its cell's item and remakes only that cell.
     - signoff's faults check and its time in the CI log, with the first faults
     - not yet
   * - R10
     - Comparing esmaj_atmrl_1 (about 12.96 um) with one sg13g2_dlhq_1 (8.16 um) prints a 59% loss beside the paper's 32.2% saving, which the paper measured against TMR designs.
     - minor
     - TMR baselines of three kit latches or flops with the NAND voter; the paper's figures are printed only beside those.
     - doc/comparison.md, with the comparison study
     - not yet
   * - R11
     - With one voted master node feeding all three slave latches of esmaj_tmrdff_1, a strike on that node just before CLK falls closes all three slaves on the wrong value, and Q stays wrong for the whole low phase. A hold bench that strikes only latch storage nodes passes that flop.
     - major
     - Three master latches, each driving its own slave latch, with the voter on the slave outputs only. The hold bench strikes every node with a drain, with strike times swept across both clock edges.
     - hold_tmrdff_1, with that cell
     - not yet
   * - R12
     - The blocked width of esmaj_setflt_1 is shortest at ff, 1.32 V and -40 C, which neither Liberty corner runs. A delay element of 380 ps at tt gives some 265 ps there, so a 300 ps pulse passes.
     - major
     - The filter bench also runs at ff, 1.32 V and -40 C and reports the least blocked width over all conditions and both pulse polarities. The 1 ns pass limit stays at ss.
     - filter_setflt_1 and the project's own fast-corner row, with that cell
     - not yet
   * - R13
     - The 400 uA pulse is an ideal source and drove a slave storage node, which is also a voter gate, to 1.90 V at ss. That one input inverter beat the other two, and Q of the flop rose to 1.09 V while it held 0.
     - major
     - The hold benches run on the extracted netlist and strike every voter-gate node. Where a storage node defeats the voter, the voter input is taken from the latch's loop-inverter output, which is then struck too.
     - hold_atmrl_1, hold_atmrlst_1 and hold_tmrdff_1, with those cells. For esmaj_atmrl_1, benches/overdrive.py struck every voter-gate node of both forms on the schematic, and of the storage form on the extracted cell (doc/sizing.md, Voter input of the latch): either form lets Q cross VDD/2 for the pulse's length in 6 of 12 strikes, no strike leaves a wrong value, and no input sizing of the ratioed voter holds Q under strikes past both rails, so the voter stays on the storage nodes. The locked row counts each such crossing as an upset, so hold_atmrl_1 fails (signoff/pending)
     - measured for esmaj_atmrl_1; not yet for the hold benches
   * - R14
     - The locked floor of 24 cases passes a flop whose three masters share one clock inverter, where one pulse in the high phase opens all three masters.
     - major
     - The hold bench strikes every node with a drain, in both states, with both shapes, across both clock edges. A fault patch with a shared master clock inverter must fail it.
     - hold_tmrdff_1 and that fault, with the flop
     - not yet
   * - R15
     - A flop with one clock inverter per latch has 68 devices and needs about 46 sites, against the goal of 43.
     - major
     - One clock inverter per chain, shared by master and slave (62 devices). The LEF width is held against 43 sites, and a wider cell is a listed miss.
     - the comparison study, with the flop
     - not yet
   * - R16
     - A pulse on a storage node near the rising edge left Q right but late at ss (clock-to-Q 502 ps against 380 ps).
     - minor
     - Liberty keeps the fault-free arcs, and each datasheet states the delay with one chain wrong as a derate. Setup and hold are bisected on all three slave storage nodes.
     - the characteriser and the datasheets, with the latches and the flop. esmaj.char bisects the setup and hold of esmaj_atmrl_1 on N1, N2 and N3, and counts a split result as neither captured nor kept (doc/characterisation.md, Latches); tests/test_char_hand.py checks one setup at 110% and 70% on all three nodes with a deck of its own
     - covered for the latch's constraints; the derate with the datasheets
   * - R17
     - A generator that draws each net's committed wiring cannot follow a fault that moves a net onto other terminals. With D and GATE swapped in the schematic of esmaj_atmrl_1 alone, D's committed wiring lands on transmission-gate sources that are now GATE's, or is dropped, so LVS of the fault copy fails and logic never runs. The flop's shared master clock inverter needs wiring that the clean cell does not have.
     - major
     - The generators read every device's nets, type and width from the schematic, and layout.py commits only the device order and the wiring by net name. A fault patch changes layout.py too where the fault needs a route that the committed wiring does not hold. LVS of every fault copy must pass, and the faults check runs at each faulted cell's first landing.
     - tests/test_generator.py: three patched copies (MN1's gate of esmaj_atmr_1 tied to VSS, an open input on esmaj_atmr_1, a feedback gate of esmaj_cel2_1 moved from Q to QB) and a diffusion break pass ``signoff run --only lvs`` after rebuilding the patched cell alone, and the schematic changes alone are refused by name; the same test rebuilds esmaj_atmrst_1 with tests/faults/atmrst_feedback_cut.patch and passes LVS; the same test rebuilds esmaj_atmrl_1 with tests/faults/atmrl_d_gate_swap.patch and passes LVS, and signoff's faults check finds that fault caught by logic on the latch's item; the [[fault]] entry of esmaj_aqmr_1 comes with that cell
     - covered for the generator, esmaj_atmrst_1 and esmaj_atmrl_1 (tests/faults/atmrl_d_gate_swap.patch swaps D and GATE in the schematic and in layout.py's INPUT and CLOCK, and its copy passes LVS in tests/test_generator.py); not yet for esmaj_aqmr_1
   * - R18
     - Cutting one inner node of the Schmitt feedback is not caught by the locked 50 mV hysteresis row. Read at QB, hysteresis was 205 to 352 mV intact and 83 to 194 mV with one side's feedback cut. Read at the tied inputs, the intact cell shows only 32 mV, so a row read there fails with no fault.
     - major
     - Hysteresis is read at QB. The project states the cell's least hysteresis from the intact cell over its corners with a guard band, adds a row of its own at that figure beside the locked row, and the fault entry names that row.
     - benches/hysteresis.py reads QB on the extracted cell at both Liberty corners (185.5 and 163.7 mV intact, 72.1 and 65.3 mV with MN6 cut off N1); the row hysteresis_atmrst_1_stated at 130 mV, which is 163.7 mV less four mismatch sigmas (doc/hysteresis.md); the [[fault]] entry with tests/faults/atmrst_feedback_cut.patch names that row, and signoff's faults check runs it; tests/test_hysteresis.py
     - covered
   * - R19
     - lclayout 0.0.18 ends an unsettled route by raising the same exception as R1's crash. A flow that falls back on any exception would hide a klayout upgrade crash, and one that fails on every exception could never fall back.
     - major
     - Only lclayout's "reached maximum iterations" counts as lclayout not serving a cell, and every other exception or exit fails. The lclayout trial runs outside CI (``make lclayout-trial``, which writes its outcome to doc/layout.md), and CI and the fault builds draw every cell from cells/NAME/layout.py alone.
     - tests/test_layout.py (a small netlist that routes through lclayout's notch filling, and a route that stops at its iteration limit and says so); ``make lclayout-trial``
     - covered
   * - R20
     - At eleven cells CI would pass 60 minutes on 2 cores: pytest ran on one core (7 to 11 minutes with two cells), lclayout attempts cost about 2 minutes a cell, and the sequential cells' characterisation was estimated at 36 to 52 minutes.
     - major
     - pytest runs on every core with one run folder per worker, lclayout leaves CI (R19), and esmaj_atmrl_1's characterisation time is measured, with a projection for all eleven cells on 2 cores, before another sequential cell is drawn.
     - the step times and the ten slowest tests that .ci/run prints: on clean clones with an empty HOME on 2026-12-20, pytest took 101.6 s and the whole run 426 s under ``taskset -c 0,1`` (nproc 2, commit 8ef9a9f), and 57.4 s and 236 s on 8 cores (nproc 8, commit 2bbe756, which differs from 8ef9a9f only by an unused attribute of the generator); with esmaj_atmrl_1 the whole run took 1260 s under ``taskset -c 0,1`` (commit 35cb27e), of which characterisation took 615.9 s; esmaj_atmrl_1's characterisation alone took 454.4 s on two cores with its input buffers and 8 by 10 tables, and CI with all eleven cells is projected at about 160 minutes on two cores with benches/between.py (doc/characterisation.md, Time on two cores), so the characteriser's speed and the bench's cost come before the next sequential cell (signoff/pending)
     - covered for pytest, lclayout and the latch's measurement; the characteriser's speed is open
   * - R21
     - A bench that reads an inner net (the hysteresis bench reads QB, the flop's hold bench strikes clock inverter outputs) reaches it in a fault build only if the net is labelled in the top cell, and the template labels pins only.
     - major
     - The generator labels every inner net that a bench reads or strikes, in the top cell, in a form that LVS and the LEF check do not take as a port. The first fault run of each cell confirms it.
     - esmaj_atmrst_1 labels QB with the generator's probe, and esmaj_atmrl_1 its storage nodes, loop inverter outputs, GATEB nodes, input buffer nodes and QB (tests/test_generator.py refuses a probe on a port, on no net, twice or off its net's Metal1, and tests/test_views.py requires the LEF to leave the label out and to refuse it on a pin); the fault entry of esmaj_atmrst_1 runs the hysteresis bench on QB of the fault build; the latch's and the flop's inner nets come with those cells
     - covered for esmaj_atmrst_1 and esmaj_atmrl_1 (N1 to N3, NB1 to NB3, GATEB1 to GATEB3, DB1 to DB3, DD1 to DD3 and QB, held by tests/test_generator.py); not yet for the flop
   * - R22
     - Kit index misses 18% between 1 and 23.4 fF; 10 ps steps lengthen fast edges 1 ps.
     - major
     - Index steps over 2.5 split (8 by 10); sweep steps a tenth of output transition.
     - benches/between.py, rows between_CELL
     - covered
   * - R23
     - Models of esmaj_atmrl_1 and esmaj_cel2_1 started Q at 0; mismatched copies came up 1.
     - minor
     - Holding models start unknown, as the kit's do.
     - tests/test_power_up.py
     - covered
   * - R24
     - Kit's 4-value constraint index: setup 25.6 ps optimistic at 0.098 ns; 7 values left hold 2.5 ps optimistic (GATE 1.78 ns, slow).
     - major
     - D split to ratios of 2.0, GATE's steps over 1.9 split (8 by 9).
     - row between_constraints_atmrl_1
     - covered

Findings on the layout flow
---------------------------

The layout flow departs from the architecture in a few places: the committed placement holds the net placed on each device's left and a source-drain flip beside its position, the cell is finished on the template after lclayout, small metal is grown after routing, a diffusion step is cut back, the GatPoly and Metal1 spaces given to lclayout are widened, Metal2 was allowed at a high cost (taken out again, see the next table), and lclayout runs on Python 3.12. That plan was given to a reviewer who had no part in it, together with the locked limits and the architecture. Each finding below was shown by a run on copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - lclayout's routes depended on the interpreter. The same committed placement of esmaj_atmr_1 routed in 14 iterations on the project's Python 3.11.7 and did not route in 1000 iterations (22 min 48 s) on another build of Python 3.11. With address randomisation on, three runs on 3.11.7 gave three layouts, which would break the LEF held equal to its rebuild.
     - blocker
     - lclayout runs in its own environment on Python 3.12 (.venv-layout), where the hash of None is a constant, with a fixed string hash seed. esmaj.layout refuses an lclayout on an older Python. Routing the two cells again into another folder gave the same geometry on every layer.
     - tests/test_layout.py (two source-drain rewrites of the test cell and2_case must give its clean layout, and an lclayout on Python 3.11 is refused)
     - covered
   * - L2
     - Running lclayout under ``setarch --addr-no-randomize``, the first fix of L1, fails every cell where the personality call is refused or setarch is missing, once with an uncaught traceback.
     - major
     - setarch is no longer used (L1).
     - L1's cover
     - covered
   * - L3
     - Three of six routes of the same placement, on other interpreters, failed the kit's DRC: two GatPoly pads of QB 0.04 um apart (Gat.b) and two 0.26 um Metal1 pads 0.15 um apart (M1.b). lclayout judges a pad as if it were a wire.
     - major
     - The GatPoly space given to lclayout is Gat.b + Cnt.d / 2, and the Metal1 space M1.b plus the largest pad's reach beyond a wire. The routes are now repeatable (L1), and every cell is judged by signoff's drc on each build.
     - the Metal1 space of doc/layout.md; signoff's drc and abutment checks in .ci/run
     - covered
   * - L4
     - With only a flip flag, writing a device's source and drain the other way round (``MN4 VSS QB X VSS``) flipped it in the layout, and the route failed after 1000 iterations. Renaming a net on shared diffusion (``MN1 X A VSS``) failed lclayout's LVS, and swapping gates on one row only did not route. A fault build that fails is no catch.
     - major
     - The committed placement keeps the net placed on each device's left, which decides over the flip flag. The faults that change source or drain nets come with esmaj_atmrst_1 and esmaj_atmrl_1, whose fault builds must route from the committed positions or carry a placement of their own.
     - tests/test_layout.py on the test cell and2_case (MP1 and MN3 written the other way round give the clean layout; inputs A and B swapped rebuild); signoff's faults check with the first faults
     - covered for rewrites; not yet for the faults
   * - L5
     - A route that cannot settle ran the full 1000 iterations, 20 to 23 minutes for the 8-device voter, a third of the CI budget on one fault.
     - major
     - A build routes with at most 120 iterations and says so when the route has not settled (first 200).
     - tests/test_layout.py (the voter's lclayout positions with a gate tied to VSS stop at the limit with that message)
     - covered
   * - L6
     - Centring lclayout's content in whole sites can leave Metal1 5 nm from a side for 15 and 31 placement columns, so a flipped neighbour would be 10 nm away.
     - major
     - The cell is widened by one more site while any Activ, GatPoly or Metal1 shape comes closer to a side than half its space rule.
     - signoff's abutment check on every cell; no committed cell needed the extra site
     - covered
   * - L7
     - A 0.26 um pad at x = 0.17 um, boxed above and below, grew left to 0.08 um from the side.
     - minor
     - Metal growth keeps half the space rule to both sides.
     - signoff's abutment check
     - covered
   * - L8
     - lclayout's process imported esmaj from the editable install, not from the tree that called it, so a copy of the project (a fault build) mixed two trees.
     - minor
     - lclayout runs with the calling tree first on PYTHONPATH, and lclayout's environment has no esmaj installed.
     - signoff's faults check, which builds in copies, with the first faults
     - not yet

Findings on the Metal2-free layouts
-----------------------------------

Both central cells had inner Metal2 that blocked pins and tracks in a routed block. The change takes Metal2 out of every cell, routes lclayout on GatPoly and Metal1 with a Metal1 space of 0.23 um, stops an unsettled route at 120 iterations, and draws both central cells with klayout.db generators (esmaj/generator.py), because lclayout did not settle them reliably. The plan was given in two steps, first with the voter still routed by lclayout and then with both cells drawn, each time to a reviewer who had no part in it, with the locked limits and the architecture. Each finding below was shown by a run on copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - M1
     - No planted fault of the architecture can fail its named check on these layouts. An open input planted in the voter's schematic alone was not followed by the drawn layout: signoff's faults check found no logic item going from pass to fail, and LVS failed instead. On lclayout positions a net change does not settle: the voter's positions with inputs A and B swapped ran 120 iterations (167 s) unsettled, and a D and GATE swap on esmaj_atmrl_1 is the same kind of change. The same open input, planted in the schematic and the generator together, was caught by logic (25 of 96 steps differ) with LVS and DRC clean.
     - blocker
     - The cells with planted faults come with a layout that follows their fault patches: each patch edits the generator with the schematic, or their generators read each column's nets from the schematic. The architecture's words that the layout follows a patch through the committed positions do not hold for a drawn cell. With MN1's gate tied to VSS in the voter's schematic, the drawn layout did not change and LVS failed, as it must.
     - The generators now read every device's nets from the schematic (R17). tests/test_generator.py applies three wiring patches to copies of the project and requires ``signoff run --only lvs`` to pass on each; signoff's faults check and each fault's LVS come with esmaj_atmrst_1, esmaj_atmrl_1 and esmaj_aqmr_1. The voter's lclayout positions with inputs A and B swapped stay a listed miss in ``make lclayout-trial``.
     - covered for the generator; not yet for the faults
   * - M2
     - pytest failed on every run: the antenna test still expected the voter's unfolded drain, 0.6324 um2, where the folded inverter gives (0.56 + 0.37) x 0.38 = 0.3534 um2.
     - blocker
     - The test expects the folded drain, worked out from the drawn sizes.
     - tests/test_views.py::test_antenna_of_built_cells
     - covered
   * - M3
     - pytest took 541 s on one core (a second reviewer measured 9 min 20 s for tests/test_layout.py alone on a loaded machine) against 2 minutes in the architecture's budget. The route that must not settle took 158 s and the listed miss 167 s.
     - major
     - The failing route keeps the product's 120 iterations, because its time is the figure that shows a fault build stopping in time, and the listed miss stays in CI, as a listed miss must. The source-drain rewrites are still routed and compared as layouts, because the layout is what they must leave unchanged. .ci/run on 2 cores took 648 s in all, with 497 s of pytest, so the 60-minute budget holds today; the characterisation step is not built yet.
     - the step times printed by .ci/run. Since R19 and R20 no fault build runs lclayout, so the route that must stop now stops at 5 iterations on the small test cell (8 s), the listed miss runs in ``make lclayout-trial`` outside CI, the source-drain rewrites are held by the placement unit tests without a route, and pytest runs on every core
     - covered
   * - M4
     - The voter's QB reached its nmos and pmos sides only through the inverter's GatPoly, about 104 ohm with its contacts, which the extraction does not see. Split in the extracted netlist, the margin fell from 162.5 to 156.0 mV at fs 1.08 V 25 C, and the two sides differed by up to 19.1 mV with 183 uA through the GatPoly at ff 1.32 V -40 C while an input was wrong.
     - minor
     - A Metal1 strap joins the two QB tracks in the column of the inverter's gate contacts. The C-element's QB is not ratioed, and its strap column is crossed by Q, so it keeps the GatPoly path.
     - the voter's generator; signoff's drc and lvs; the hardening study's node spacing, which must connect through GatPoly, comes with that study
     - covered for esmaj_atmr_1
   * - M5
     - Widths inside the sizing sweep's bands broke the voter's generator silently until LVS or DRC: an output nmos of 0.50 um (fingers narrower than the inputs), 0.745 um (5 nm off grid), input pmos of 0.74 um (a contact on GatPoly over Activ) and 1.12 um (QB's pmos side left open). The sizes of esmaj_atmr_2 were refused by a row check meant for single devices.
     - minor
     - The generators refuse fingers narrower than the inputs, fingers off the 5 nm grid, fingers that do not fit the rows and a band too narrow for an input contact, each with the limit named, and keep the inverter's gate contacts Gat.d from the inputs' diffusion. The single-device row check applies to lclayout cells only. esmaj_atmr_2 needs more fingers than this drawing has.
     - tests/test_layout.py::test_generator_refuses_widths_it_cannot_draw; a wider voter inside the limits (input pmos 0.56 um, output nmos 1.48 um) drew clean in the kit's deck
     - covered
   * - M6
     - The documents still named lclayout for the voter, and the architecture's Layout generation and Views sections name lclayout for every cell.
     - minor
     - doc/layout.md and the README name the generators and why. The architecture is not the project's to edit, so this table records the departure. The pin-access bar stays at two access points, as the issue asks; every pin has three or more.
     - doc/layout.md
     - covered
   * - M7
     - The cells of the next issue do not route on GatPoly and Metal1 either. A review schematic of esmaj_atmrst_1 (three input inverters and a six-transistor Schmitt trigger) did not settle in 120 iterations on two placements chosen for it (293 s and 280 s) nor on three candidates of lclayout's own placer (892 s). The voter's lclayout positions with C's gate on a floating net crashed in lclayout's router after 52 s. lclayout keeps Metal1 nodes of two nets 0.39 um apart, more than the 0.34 um track pitch, so parallel tracks of two nets need 0.51 um.
     - blocker
     - The cells of the next issue are drawn by generators. Those generators keep fixed device columns but take each net and its track from the schematic, and fail naming the device when a net has no free track.
     - tests/test_generator.py draws both cells from their schematics, draws patched schematics that need a cut gate line, a diffusion break or an open input, and refuses by name what the committed order or wiring cannot hold; each fault's schematic is laid out by the faults check when its cell lands
     - covered for the generator; not yet for the faults
   * - M8
     - esmaj_setflt_1's delay element uses long-channel inverters, but lclayout and the generators draw every gate at Gat.a. An inverter with l = 0.40 um failed inside lclayout with an LVS error that did not name the gate length; the same inverter at 0.13 um routed in 8.7 s.
     - major
     - A gate length other than Gat.a is refused before layout, naming the device. The filter's delay element is chosen with that cell: stacks of short devices, or gate lengths taken from the schematic by a generator.
     - tests/test_layout.py::test_long_gate_is_refused; the rows filter_setflt_1 and pass_setflt_1 with that cell
     - covered for the refusal; not yet for the filter
   * - M9
     - At the start of the review the committed LEF failed the new pin-access check: esmaj_cel2_1 A had one access point in 96 of 112 placements and B none. Its A and B tracks were bare 0.16 um wires 0.18 um from their neighbours.
     - major
     - Each input is widened where no other track runs beside it. Every signal pin of both cells now has three or more access points in all 112 placements, and a detailed route of each cell in 112 placements with every pin connected ended with no violation.
     - tests/test_pin_access.py (the built LEF must pass)
     - covered
   * - M10
     - The drawn C-element is slower and heavier at its inputs than the lclayout layout with Metal2 was, on extracted netlists with a 5 fF load: A's capacitance 1.91 to 2.92 fF at tt, B to Q 130.6 to 145.8 ps rising and 217.2 to 235.4 ps falling at tt, and 211.7 to 238.3 ps and 347.4 to 380.6 ps at ss 1.08 V 125 C. The voter's A rose from 1.36 to 1.65 fF and its delay moved by less than 2%. The long tracks couple A to B by 0.56 fF.
     - minor
     - No locked row bounds these figures. They are the starting point of the speed sizing of the central cells, and esmaj_setflt_1's delay element must be sized against the extracted C-element. The speed sizing re-sized both cells on the drawn layouts (doc/sizing.md), and the extracted C-element's worst delay with four sg13g2_inv_1 loads fell from 257.5 to 180.6 ps at tt.
     - tests/test_delay.py for the sizing; the characterisation's arcs and the filter bench, with those issues
     - covered for the sizing; not yet for the arcs and the filter
   * - M11
     - In lclayout the GatPoly pads of two contacts keep Gat.b only because of the routing grid: the contact keep-out is 0.43 um where the pads need 0.48 um, and the next grid step, 0.51 um, saves it.
     - minor
     - No cell of this release is routed by lclayout. The GatPoly space is to be made to cover two pads before lclayout routes a library cell again.
     - the kit's deck on the test cell's layout, and signoff's drc on any cell routed by lclayout
     - not yet

Findings on the latch's input buffer
------------------------------------

esmaj_atmrl_1 takes D into each of its three latches through a two-inverter buffer of its own (MNIk and MPIk into DBk, MNJk and MPJk into DDk), so that D drives gates alone and the latch's timing does not depend on what drives D. The plan was given, with the locked limits, the architecture and the issue, to a reviewer who had no part in it, who ran short decks on the schematic and on the extracted latch with the buffers added and estimated wiring on DBk and DDk.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - The plan gave GATE to Q on the schematic alone (+14% at tt). On the reviewer's extracted stand-in GATE to Q grew by 14% to 24% at both corners, D to Q from 221 and 254 ps to 386 and 395 ps at tt, setup at ss entry (2, 2) by 217 ps (D rising) and 157 ps (D falling), and the GATE pulse width by 30 to 45 ps. No locked limit was broken, but the plan named none of these.
     - major
     - The characterisation of the drawn and extracted cell gives every arc, constraint and pulse width at both corners beside sg13g2_dlhq_1's (doc/characterisation.md, Latches).
     - ``make lib`` on the extracted cell, and signoff's arcs check
     - covered
   * - B2
     - The second inverter's 0.42 and 0.56 um followed the transmission gate's widths. At 0.74 and 1.12 um the stand-in's GATE to Q was 28 and 17 ps faster at tt and 48 and 32 ps faster at ss.
     - major
     - Both buffer inverters are sized by the voter's rule, the least worst delay at ss among the widths that the layout draws: 0.42 and 0.66 um, and 0.96 and 1.24 um (doc/sizing.md, Input buffer of the latch).
     - the runs named in doc/sizing.md; tests/test_generator.py draws the buffer widths at each layout limit and refuses them 10 nm past it
     - covered
   * - B3
     - The 400 uA pulse drives DD1 to 1.90 V or -0.78 V at ss, past the rail, which turns on the transmission gate that GATE holds off, so latch 1 flips when struck 1 ns after GATE closed, in both states at tt and ss. Q stays right, but DBk and DDk were unlabelled, so no bench could strike them.
     - major
     - The generator labels DB1 to DB3 and DD1 to DD3 as probes, and each buffer stands inside its own latch. The hold bench strikes them with the other nodes that have a drain in the cell.
     - tests/test_generator.py (the latch's probes); hold_atmrl_1, with the hold bench
     - covered for the labels; not yet for the hold bench
   * - B4
     - esmaj_atmrlst_1, esmaj_aqmrl_1 and the masters of esmaj_tmrdff_1 have the same input. The same buffer adds 12 devices to the flop's 62, which cannot meet its goal of 43 sites.
     - major
     - esmaj_atmrlst_1 and esmaj_aqmrl_1 take this buffer in each latch. The flop's slaves are driven by their own masters. Each master needs an input stage that keeps D off its transmission gate at fewer devices, such as a clocked inverter from D with the polarity taken up in the slave, with its area checked against 43 sites before it is drawn.
     - benches/driven.py on each latch cell as it lands, and the flop's LEF width against 43 sites (signoff/pending, rows of those cells)
     - not yet
   * - B5
     - At 48 to 52 sites the latch saves 23.5% to 29.4% of the area of three sg13g2_dlhq_1 with the NAND voter (68 sites), below the 32.2% that the comparison study prints beside it, and its mean D to Q rises from 237 to 391 ps at tt on the stand-in.
     - minor
     - The comparison study reports the drawn cell's figures beside the TMR baselines. The drawn cell is 48 sites, a saving of 29.4%.
     - doc/comparison.md, with the comparison study (signoff/pending)
     - not yet
   * - B6
     - A transient of the buffered cell took 1.32 times as long as one of the current cell, which would put the latch's characterisation at about 448 s on two cores instead of 339 s, and the new bench was not costed.
     - minor
     - The latch's characterisation and benches/driven.py are timed on two cores and the projection for eleven cells is given again (doc/characterisation.md, Time on two cores).
     - the step times that .ci/run prints
     - covered

