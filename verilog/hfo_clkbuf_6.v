// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module hfo_clkbuf_6 (X, A);
	output X;
	input A;

	buf (X, A);

	// delays: cell_rise and cell_fall of hfo_stdcell_typ_1p20V_25C.lib at slew index 3 (0.174 ns) and load index 3 (0.234 pF), counting from 0
	specify
		(A => X) = (0.248394, 0.23827);
	endspecify
endmodule
`endcelldefine
