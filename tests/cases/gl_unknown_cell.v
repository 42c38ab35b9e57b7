// Test input of logic/gl2spice.tcl: a cell that is not in the kit must stop the conversion.
module small (a, y);
 input a;
 output y;
 sg13g2_inv_99 g0 (.Y(y), .A(a));
endmodule
