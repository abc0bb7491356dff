// written by block/wldec/netlist.py from cells/plan.toml
module wldec (A, EN, WL);
  input [2:0] A;
  input EN;
  output [7:0] WL;

  wire a_t0, a_t1, a_t2, a_c0, a_c1, a_c2, en_1, sel_n0, sel_n1, sel_n2, sel_n3, sel_n4, sel_n5, sel_n6, sel_n7;

  hfo_buf_6 pre_t0 (.A(A[0]), .X(a_t0));
  hfo_inv_3 pre_c0 (.A(A[0]), .Y(a_c0));
  hfo_buf_6 pre_t1 (.A(A[1]), .X(a_t1));
  hfo_inv_3 pre_c1 (.A(A[1]), .Y(a_c1));
  hfo_buf_6 pre_t2 (.A(A[2]), .X(a_t2));
  hfo_inv_3 pre_c2 (.A(A[2]), .Y(a_c2));

  hfo_clkbuf_6 en_buf1 (.A(EN), .X(en_1));

  sg13g2_nand4_1 sel0 (.A(a_c0), .B(a_c1), .C(a_c2), .D(en_1), .Y(sel_n0));
  hfo_invhs_4 drv0 (.A(sel_n0), .Y(WL[0]));
  sg13g2_nand4_1 sel1 (.A(a_t0), .B(a_c1), .C(a_c2), .D(en_1), .Y(sel_n1));
  hfo_invhs_4 drv1 (.A(sel_n1), .Y(WL[1]));
  sg13g2_nand4_1 sel2 (.A(a_c0), .B(a_t1), .C(a_c2), .D(en_1), .Y(sel_n2));
  hfo_invhs_4 drv2 (.A(sel_n2), .Y(WL[2]));
  sg13g2_nand4_1 sel3 (.A(a_t0), .B(a_t1), .C(a_c2), .D(en_1), .Y(sel_n3));
  hfo_invhs_4 drv3 (.A(sel_n3), .Y(WL[3]));
  sg13g2_nand4_1 sel4 (.A(a_c0), .B(a_c1), .C(a_t2), .D(en_1), .Y(sel_n4));
  hfo_invhs_4 drv4 (.A(sel_n4), .Y(WL[4]));
  sg13g2_nand4_1 sel5 (.A(a_t0), .B(a_c1), .C(a_t2), .D(en_1), .Y(sel_n5));
  hfo_invhs_4 drv5 (.A(sel_n5), .Y(WL[5]));
  sg13g2_nand4_1 sel6 (.A(a_c0), .B(a_t1), .C(a_t2), .D(en_1), .Y(sel_n6));
  hfo_invhs_4 drv6 (.A(sel_n6), .Y(WL[6]));
  sg13g2_nand4_1 sel7 (.A(a_t0), .B(a_t1), .C(a_t2), .D(en_1), .Y(sel_n7));
  hfo_invhs_4 drv7 (.A(sel_n7), .Y(WL[7]));
endmodule
