// Test input of logic/gl2spice.tcl: a small gate-level netlist of kit cells in the flow's style
// (named connections, in an order unlike the cells' SPICE port order), with a bus on each side, a
// tie cell, a tied-off input, a fill cell and an unconnected output.
module small (clk, rst_n, a, y);
 input clk;
 input rst_n;
 input [1:0] a;
 output [2:0] y;
 wire n1;
 wire hi;
 sg13g2_dfrbpq_1 r0 (.RESET_B(rst_n), .D(n1), .Q(y[2]), .CLK(clk));
 sg13g2_nand2_1 g0 (.B(a[0]), .Y(n1), .A(a[1]));
 sg13g2_tiehi t0 (.L_HI(hi));
 sg13g2_and2_1 g1 (.X(y[1]), .B(1'b0), .A(hi));
 sg13g2_inv_1 g2 (.Y(y[0]), .A(a[0]));
 sg13g2_buf_1 g3 (.A(clk));
 sg13g2_fill_1 f0 ();
endmodule
