// seq_power: the sequencer in fast mode (80 MHz clk) on the default programme (0, 1, 3, 7, 3, 1, 0
// over CF = 6), dumping every net of the instance to a VCD for OpenSTA's report_power
// (flow/power.tcl, make seq-power). Run with the routed netlist and its delays (seq_sdf), so the
// VCD holds the clock tree's and the gates' own toggles, glitches included.
// The dump starts at the first rising edge of period 1 (period 0 follows the reset) and holds
// NPER whole periods; SEQ_VCD names the file.
`timescale 1ns/1ps

module seq_power;

    parameter real T = 12.5;          // tick (ns): fast mode
    parameter int  NPER = 8;          // periods dumped

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    wire  [160:0] sw_n;

    sequencer dut (.clk(clk), .rst_n(rst_n), .c0(4'd0), .c1(4'd1), .c2(4'd3), .c3(4'd7),
                   .c4(4'd3), .c5(4'd1), .c6(4'd0), .cf(4'd6), .sw_n(sw_n));

    always #(T/2) clk = ~clk;

    initial begin
        repeat (3) @(negedge clk);
        #(T/8) rst_n = 1'b1;          // released in clk's low half
        repeat (41) @(posedge clk);   // period 0, then the rising edge that starts period 1
        $dumpfile(`SEQ_VCD);
        $dumpvars(0, dut);
        repeat (40 * NPER) @(posedge clk);
        $dumpflush;
        $display("vcd_ns = %0.1f", 40 * NPER * T);
        $finish;
    end

endmodule
