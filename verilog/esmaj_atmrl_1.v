// Written by python -m esmaj.views.verilog --cells-dir cells --liberty lib/esmaj_typ_1p20V_25C.lib --out build/verilog esmaj_atmrl_1
// Do not edit, rebuild it with the same command.

`timescale 1ns/10ps

primitive esmaj_atmrl_1_state (Q, D, GATE);
	output Q;
	reg Q;
	input D, GATE;

	table
	//	D GATE : Q : Q+
		0 0 : ? : -;
		0 1 : ? : 0;
		0 x : 0 : -;
		1 0 : ? : -;
		1 1 : ? : 1;
		1 x : 1 : -;
		x 0 : ? : -;
	endtable
endprimitive

`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : esmaj_atmrl_1
//   cell_description : ATMR latch, Q follows D while GATE is high and holds while GATE is low
//   function         : Q+ = (GATE&D) | (!GATE&Q)
//*****************************************************************

module esmaj_atmrl_1 (Q, D, GATE);

	output Q;
	input D, GATE;

	// Function

	esmaj_atmrl_1_state (Q, D, GATE);

	// Timing
	specify
		// Delays (rise, fall) in ns are cell_rise and cell_fall of esmaj_typ_1p20V_25C (esmaj_typ_1p20V_25C.lib),
		// at index_1 entry 3 (input transition 0.0966 ns) and index_2 entry 5 (output load 0.0234 pF).
		(posedge D => (Q : D)) = (0.2825,0.3049);
		(negedge D => (Q : D)) = (0.2825,0.3049);
		(posedge GATE => (Q : D)) = (0.2681,0.2624);
		// Setup and hold of D against GATE falling are entry (1, 1) of their tables (D and GATE transition 0.0186 and 0.0186 ns),
		// and the width of a high pulse of GATE is entry 1 (0.0186 ns).
		$setuphold (negedge GATE, posedge D, 0.0898, -0.0796);
		$setuphold (negedge GATE, negedge D, 0.1094, -0.0996);
		$width (posedge GATE, 0.0794);
	endspecify

endmodule
`endcelldefine
