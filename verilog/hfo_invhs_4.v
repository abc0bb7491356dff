// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module hfo_invhs_4 (Y, A);
	output Y;
	input A;

	not (Y, A);

	// delays: cell_rise and cell_fall of hfo_stdcell_typ_1p20V_25C.lib at slew index 5 (0.4851 ns) and load index 6 (0.017766 pF), counting from 0
	specify
		(A => Y) = (0.08575, 0.2732);
	endspecify
endmodule
`endcelldefine
