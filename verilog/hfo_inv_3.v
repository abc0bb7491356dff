// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module hfo_inv_3 (Y, A);
	output Y;
	input A;

	not (Y, A);

	// delays: cell_rise and cell_fall of hfo_stdcell_typ_1p20V_25C.lib at slew index 5 (0.4851 ns) and load index 6 (0.053982 pF), counting from 0
	specify
		(A => Y) = (0.2231, 0.219095);
	endspecify
endmodule
`endcelldefine
