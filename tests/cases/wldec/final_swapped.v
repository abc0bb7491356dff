module wldec (EN,
    A,
    WL);
 input EN;
 input [2:0] A;
 output [7:0] WL;

 wire a_c0;
 wire a_c1;
 wire a_c2;
 wire a_t0;
 wire a_t1;
 wire a_t2;
 wire en_1;
 wire sel_n0;
 wire sel_n1;
 wire sel_n2;
 wire sel_n3;
 wire sel_n4;
 wire sel_n5;
 wire sel_n6;
 wire sel_n7;

 hfo_invhs_4 drv0 (.Y(WL[0]),
    .A(sel_n0));
 hfo_invhs_4 drv1 (.Y(WL[1]),
    .A(sel_n1));
 hfo_invhs_4 drv2 (.Y(WL[2]),
    .A(sel_n2));
 hfo_invhs_4 drv3 (.Y(WL[3]),
    .A(sel_n3));
 hfo_invhs_4 drv4 (.Y(WL[4]),
    .A(sel_n4));
 hfo_invhs_4 drv5 (.Y(WL[5]),
    .A(sel_n5));
 hfo_invhs_4 drv6 (.Y(WL[6]),
    .A(sel_n6));
 hfo_invhs_4 drv7 (.Y(WL[7]),
    .A(sel_n7));
 hfo_clkbuf_6 en_buf1 (.X(en_1),
    .A(EN));
 hfo_inv_3 pre_c0 (.Y(a_c0),
    .A(A[0]));
 sg13g2_inv_4 pre_c1 (.Y(a_c1),
    .A(A[1]));
 hfo_inv_3 pre_c2 (.Y(a_c2),
    .A(A[2]));
 hfo_buf_6 pre_t0 (.X(a_t0),
    .A(A[0]));
 hfo_buf_6 pre_t1 (.X(a_t1),
    .A(A[1]));
 hfo_buf_6 pre_t2 (.X(a_t2),
    .A(A[2]));
 sg13g2_nand4_1 sel0 (.B(a_c1),
    .C(a_c2),
    .A(a_c0),
    .Y(sel_n0),
    .D(en_1));
 sg13g2_nand4_1 sel1 (.B(a_c1),
    .C(a_c2),
    .A(a_t0),
    .Y(sel_n1),
    .D(en_1));
 sg13g2_nand4_1 sel2 (.B(a_t1),
    .C(a_c2),
    .A(a_c0),
    .Y(sel_n2),
    .D(en_1));
 sg13g2_nand4_1 sel3 (.B(a_t1),
    .C(a_c2),
    .A(a_t0),
    .Y(sel_n3),
    .D(en_1));
 sg13g2_nand4_1 sel4 (.B(a_c1),
    .C(a_t2),
    .A(a_c0),
    .Y(sel_n4),
    .D(en_1));
 sg13g2_nand4_1 sel5 (.B(a_c1),
    .C(a_t2),
    .A(a_t0),
    .Y(sel_n5),
    .D(en_1));
 sg13g2_nand4_1 sel6 (.B(a_t1),
    .C(a_t2),
    .A(a_c0),
    .Y(sel_n6),
    .D(en_1));
 sg13g2_nand4_1 sel7 (.B(a_t1),
    .C(a_t2),
    .A(a_t0),
    .Y(sel_n7),
    .D(en_1));
endmodule
