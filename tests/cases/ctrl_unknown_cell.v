module ctrl (clk,
    cmp,
    dout,
    int_rst,
    ovl,
    rst_n);
 input clk;
 input cmp;
 output dout;
 output int_rst;
 output ovl;
 input rst_n;

 wire _0_;
 wire \count[1] ;

 // inverted clock
 sky130_fd_sc_hd__inv_1 _1_ (.A(clk),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtn_1 \count[1]$_DFF_NP0_  (.D(cmp),
    .Q(\count[1] ),
    .RESET_B(rst_n),
    .CLK_N(_0_));
 sky130_fd_sc_hd__conb_1 tie (.HI(),
    .LO(ovl));
 sky130_fd_sc_hd__inv_7 _2_ (.A(\count[1] ),
    .Y(dout));
 sky130_fd_sc_hd__inv_1 _3_ (.A(1'b1),
    .Y(int_rst));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
endmodule
