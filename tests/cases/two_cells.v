// A made-up two-cell netlist for tests/test_netlist_spice.py.
module pair(a, y);
  input [1:0] a;
  output y;
  wire n1;
  wire m;
  sg13g2_nand2_1 _1_ (.A(a[1]), .B(a[0]), .Y(n1));
  sg13g2_inv_1 _2_ (.A(n1), .Y(m));
  assign y = m;
endmodule
