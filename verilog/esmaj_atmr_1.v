// Written by python -m esmaj.views.verilog --cells-dir cells --out verilog esmaj_atmr_1
// Do not edit, rebuild it with the same command.

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : esmaj_atmr_1
//   cell_description : Majority of three inputs (ATMR voter)
//   function         : X = (A&B) | (A&C) | (B&C)
//*****************************************************************

module esmaj_atmr_1 (X, A, B, C);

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
		(posedge A => (X : A)) = (0.0,0.0);
		(negedge A => (X : A)) = (0.0,0.0);
		(posedge B => (X : B)) = (0.0,0.0);
		(negedge B => (X : B)) = (0.0,0.0);
		(posedge C => (X : C)) = (0.0,0.0);
		(negedge C => (X : C)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
