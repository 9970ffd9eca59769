module sequencer (clk,
    en,
    valid);
 input clk;
 input en;
 output valid;

 wire net1;
 wire net2;
 wire \stage[0] ;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_tiehi \stage[0]$_DFF_PN0__1  (.L_HI(net2));
 sg13g2_fill_1 FILLER_0_4 ();
 sg13g2_dfrbp_1 \stage[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(net2),
    .Q(\stage[0] ),
    .CLK(clk));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_fill_2 FILLER_1_0 ();
 sg13g2_nand2b_1 output2 (.A_N(net1),
    .B(\stage[0] ),
    .Y(valid));
endmodule
