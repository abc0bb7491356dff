// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module hfo_buf_6 (X, A);
	output X;
	input A;

	buf (X, A);

	// delays: cell_rise and cell_fall of hfo_stdcell_typ_1p20V_25C.lib at slew index 5 (0.4851 ns) and load index 6 (0.108 pF), counting from 0
	specify
		(A => X) = (0.243193, 0.23898);
	endspecify
endmodule
`endcelldefine
