// Test input of logic/gl2spice.tcl: an assign between two nets, which write_spice would write as
// a 0 V source, must stop the conversion.
module small (a, y, z);
 input a;
 output y;
 output z;
 sg13g2_inv_1 g0 (.Y(y), .A(a));
 assign z = y;
endmodule
