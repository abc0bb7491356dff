module gcd (clk,
    req_rdy,
    req_val,
    reset,
    resp_rdy,
    resp_val,
    req_msg,
    resp_msg);
 \ALU_16_0_16_0_16_unused_CO[14:0]_X_KOGGE_STONE  _165_ (.A({_001_,
    _018_,
    _017_,
    _016_,
    _015_,
    _014_,
    _013_,
    _012_,
    _011_,
    _010_,
    _009_,
    _008_,
    _007_,
    _006_,
    _005_,
    _004_}),
    .B({_003_,
    _033_,
    _032_,
    _031_,
    _030_,
    _029_,
    _028_,
    _027_,
    _026_,
    _025_,
    _024_,
    _023_,
    _022_,
    _021_,
    _020_,
    _019_}),
    .BI(net_1),
    .CI(net_2),
    .Y({net79,
    net78,
    net77,
    net76,
    net75,
    net74,
    net88,
    net87,
    net86,
    net85,
    net84,
    net83,
    net82,
    net81,
    net80,
    net73}),
    .\CO[15] (_034_));
 sg13g2_tiehi _165__1 (.L_HI(net_1));
 sg13g2_nor2b_1 _167_ (.A(_002_),
    .B_N(_001_),
    .Y(_036_));
 sg13g2_a21oi_1 _168_ (.A1(_002_),
    .A2(_164_),
    .Y(_037_),
    .B1(_036_));
 sg13g2_o21ai_1 _169_ (.B1(_163_),
    .Y(_038_),
    .A1(net145),
    .A2(_037_));
 sg13g2_nor2_1 _170_ (.A(net142),
    .B(_049_),
    .Y(net89));
 sg13g2_nand2b_1 _171_ (.Y(_039_),
    .B(net71),
    .A_N(net141));
 sg13g2_inv_1 _233_ (.Y(_101_),
    .A(net69));
 hfo_clkbuf_6 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 hfo_clkbuf_6 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 hfo_clkbuf_6 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 hfo_clkbuf_6 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 hfo_clkbuf_6 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_0__leaf_clk));
 sg13g2_inv_2 clkload1 (.A(clknet_2_2__leaf_clk));
 sg13g2_inv_2 clkload2 (.A(clknet_2_3__leaf_clk));
 sg13g2_buf_1 input38 (.A(req_msg[0]),
    .X(net37));
 sg13g2_buf_2 output76 (.A(net75),
    .X(resp_msg[11]));
endmodule
module \ALU_16_0_16_0_16_unused_CO[14:0]_X_KOGGE_STONE  (A,
    B,
    BI,
    CI,
    Y,
    \CO[15] );
 sg13g2_o21ai_1 _125_ (.B1(_059_),
    .Y(_000_),
    .A1(_060_),
    .A2(_063_));
 sg13g2_a221oi_1 _126_ (.B2(_105_),
    .C1(_000_),
    .B1(_123_),
    .A1(_111_),
    .Y(_001_),
    .A2(_122_));
 sg13g2_xnor2_1 _128_ (.Y(Y[15]),
    .A(_057_),
    .B(_002_));
 sg13g2_xor2_1 _129_ (.B(B[6]),
    .A(BI),
    .X(_003_));
 sg13g2_nand2_1 _130_ (.Y(_004_),
    .A(A[6]),
    .B(net184));
 sg13g2_nor2_1 _132_ (.A(_116_),
    .B(net174),
    .Y(_006_));
 sg13g2_inv_1 _142_ (.Y(_016_),
    .A(_017_));
 sg13g2_buf_2 place139 (.A(_090_),
    .X(net138));
 hfo_clkbuf_6 rebuffer154 (.X(net153),
    .A(_024_));
 sg13g2_buf_1 rebuffer155 (.A(_024_),
    .X(net154));
 hfo_buf_6 rebuffer205 (.X(net204),
    .A(_045_));
endmodule
