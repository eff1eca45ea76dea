// a flat netlist in the form that OpenROAD writes, with filler, decap, antenna and tie cells
module testsel (en1,
    en2,
    en3,
    test_sel);
 output en1;
 output en2;
 output en3;
 input [1:0] test_sel;

 wire net1;
 wire \sel_n[0] ;
 wire tie;

 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_2 ();
 sg13g2_antennanp ANTENNA_1 (.A(test_sel[1]));
 sg13g2_tielo tie_low (.L_LO(tie));
 sg13g2_inv_1 _0_ (.A(test_sel[0]),
    .Y(\sel_n[0] ));
 sg13g2_nor2b_1 _1_ (.A(test_sel[1]),
    .B_N(test_sel[0]),
    .Y(net1));
 sg13g2_buf_2 output1 (.A(net1),
    .X(en1));
 /* pins out of the cell's order */
 sg13g2_nor2b_1 _2_ (.Y(en2), .B_N(test_sel[1]), .A(test_sel[0]));
 sg13g2_and2_1 _3_ (.A(test_sel[0]),
    .B(test_sel[1]),
    .X(en3));
endmodule
