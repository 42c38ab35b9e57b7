// seq_reset: reset test of the sequencer (rtl/sequencer.sv) in Icarus.
//
// Every input starts unknown (x), as at power-up: clock, reset and programme pins. Reset is
// then applied with the clock still unknown, the clock starts, the pins are set inside the reset
// (the pins are static while the clock runs), and reset is released between clock edges. From
// the moment the pins are known, every output bit is examined a quarter tick after each clock
// edge, through the reset and four periods after it, twice: once with a positive programme and
// once with negative taps and CF = 0, the second after a reset in mid-period. An output bit
// that is x or z counts as unknown. Prints "unknown_outputs = N" and "checks = N".
`timescale 1ns/1ps

module seq_reset;

    parameter real T = 100.0;         // tick (ns); 12.5 (fast mode) for the gate-level netlist with its delays

    logic         clk;
    logic         rst_n;
    logic [27:0]  c;                  // {c6, ..., c0}
    logic [3:0]   cf;
    wire  [160:0] sw_n;

    sequencer dut (.clk(clk), .rst_n(rst_n), .c0(c[3:0]), .c1(c[7:4]), .c2(c[11:8]),
                   .c3(c[15:12]), .c4(c[19:16]), .c5(c[23:20]), .c6(c[27:24]), .cf(cf),
                   .sw_n(sw_n));

    bit clk_on = 0;
    always #(T/2) if (clk_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    int unknown_outputs = 0, checks = 0;
    bit checking = 0;
    task automatic look;
        for (int x = 0; x < 161; x++) begin
            checks++;
            if (sw_n[x] === 1'bx || sw_n[x] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN t=%0.2f ns rst_n=%b sw_n[%0d] = %b", $realtime, rst_n, x, sw_n[x]);
            end
        end
    endtask
    always @(posedge clk) if (checking) begin #(T/4) look; end
    always @(negedge clk) if (checking) begin #(T/4) look; end

    task automatic trial(input logic [27:0] cc, input logic [3:0] ff);
        rst_n = 1'b0;                 // asynchronous: clears the registers whatever the clock
        #(2 * T);
        c = cc; cf = ff;              // static pins, set inside the reset
        #(T/10);
        look;                         // in reset, before any clock edge of this trial
        checking = 1;
        clk_on = 1;
        #(3 * T);
        @(negedge clk); #(T/8);
        rst_n = 1'b1;                 // released between edges
        repeat (4 * 40) @(posedge clk);
        #(T/3);                       // lands in mid-tick; the next reset is mid-period
    endtask

    initial begin
        clk = 1'bx; rst_n = 1'bx; c = 'x; cf = 'x;
        #(T);
        trial(28'h1234567, 4'h8);
        trial(28'hFEDCBA9, 4'h0);
        checking = 0;
        #(T);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
