// Written by python -m esmaj.views.verilog --cells-dir cells --liberty lib/esmaj_typ_1p20V_25C.lib --out build/verilog esmaj_cel2_1
// Do not edit, rebuild it with the same command.

`timescale 1ns/10ps

primitive esmaj_cel2_1_state (Q, A, B);
	output Q;
	reg Q;
	input A, B;

	table
	//	A B : Q : Q+
		0 0 : ? : 0;
		0 1 : ? : -;
		0 x : 0 : -;
		1 0 : ? : -;
		1 1 : ? : 1;
		1 x : 1 : -;
		x 0 : 0 : -;
		x 1 : 1 : -;
	endtable
endprimitive

`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : esmaj_cel2_1
//   cell_description : Two-input C-element, holds Q while A and B differ
//   function         : Q+ = (A&B) | (Q&(A|B))
//*****************************************************************

module esmaj_cel2_1 (Q, A, B);

	output Q;
	input A, B;

	// Function

	esmaj_cel2_1_state (Q, A, B);

	// Timing
	specify
		// Delays (rise, fall) in ns are cell_rise and cell_fall of esmaj_typ_1p20V_25C (esmaj_typ_1p20V_25C.lib),
		// at index_1 entry 3 (input transition 0.0966 ns) and index_2 entry 5 (output load 0.0234 pF).
		(posedge A => (Q : A)) = (0.2262,0.2353);
		(negedge A => (Q : A)) = (0.2262,0.2353);
		(posedge B => (Q : B)) = (0.2313,0.2378);
		(negedge B => (Q : B)) = (0.2313,0.2378);
	endspecify

endmodule
`endcelldefine
