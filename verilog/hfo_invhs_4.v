// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module hfo_invhs_4 (Y, A);
	output Y;
	input A;

	not (Y, A);

	// delays: cell_rise and cell_fall of hfo_stdcell_typ_1p20V_25C.lib at slew index 3 (0.174 ns) and load index 3 (0.047307 pF), counting from 0
	specify
		(A => Y) = (0.10525, 0.260525);
	endspecify
endmodule
`endcelldefine
