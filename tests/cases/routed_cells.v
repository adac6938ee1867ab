// A made-up routed netlist for tests/test_netlist_spice.py: escaped names, a buffer on a port,
// a tie cell, an antenna diode and a fill cell left in.
module routed(y,
    a,
    q);
 output y;
 input a;
 output [1:0] q;

 wire net1;
 wire one;
 wire \r[0] ;

 sg13g2_buf_1 input1 (.A(a),
    .X(net1));
 sg13g2_tiehi \tie$_HI_  (.L_HI(one));
 sg13g2_nand2_1 \r[0]$_NAND_  (.A(net1),
    .B(one),
    .Y(\r[0] ));
 sg13g2_antennanp ANTENNA_1 (.A(net1));
 sg13g2_fill_2 FILLER_0_0 ();
 assign y = \r[0] ;
 assign q[1] = one;
 assign q[0] = net1;
endmodule
