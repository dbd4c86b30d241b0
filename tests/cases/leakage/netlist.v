module seq (clk,
    q);
 input clk;
 output q;

 wire _0_;
 wire \sync[0] ;

 small__dfrtn_1 _1_ (.CLK_N(clk),
    .Q(_0_));
 small__dfrtn_1 \sync[0]$_DFF_NN0_  (.CLK_N(clk),
    .Q(\sync[0] ));
 // small__dfrtn_1 _9_ (.CLK_N(clk));
 small__dfrtn_1 _2_ (.CLK_N(clk),
    .Q(q));
 small__inv_1 _3_ (.A(_0_),
    .Y(_0_));
 small__decap_4 FILLER_0_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_5 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
