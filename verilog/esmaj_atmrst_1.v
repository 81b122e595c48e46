// Written by python -m esmaj.views.verilog --cells-dir cells --liberty lib/esmaj_typ_1p20V_25C.lib --out build/verilog esmaj_atmrst_1
// Do not edit, rebuild it with the same command.

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : esmaj_atmrst_1
//   cell_description : Majority of three inputs with a Schmitt trigger output (ATMR voter)
//   function         : X = (A&B) | (A&C) | (B&C)
//*****************************************************************

module esmaj_atmrst_1 (X, A, B, C);

	output X;
	input A, B, C;

	// Function

	wire int_fwire_0, int_fwire_1, int_fwire_2;
	and (int_fwire_0, A, B);
	and (int_fwire_1, A, C);
	and (int_fwire_2, B, C);
	or (X, int_fwire_0, int_fwire_1, int_fwire_2);

	// Timing
	specify
		// Delays (rise, fall) in ns are cell_rise and cell_fall of esmaj_typ_1p20V_25C (esmaj_typ_1p20V_25C.lib),
		// at index_1 entry 3 (input transition 0.0966 ns) and index_2 entry 5 (output load 0.0234 pF).
		(posedge A => (X : A)) = (0.3191,0.386);
		(negedge A => (X : A)) = (0.3191,0.386);
		(posedge B => (X : B)) = (0.3192,0.3861);
		(negedge B => (X : B)) = (0.3192,0.3861);
		(posedge C => (X : C)) = (0.3202,0.3871);
		(negedge C => (X : C)) = (0.3202,0.3871);
	endspecify

endmodule
`endcelldefine
