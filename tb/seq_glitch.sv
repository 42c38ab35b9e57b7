// seq_glitch: pulses on the sequencer's outputs, for the routed netlist with its delays.
//
// The phase registers' P/N scheme keeps the outputs glitch-free while the clock runs; an
// asynchronous reset clears the registers through the reset tree one after another, which only
// outputs that move towards their reset value as any register clears survive without a pulse.
// This bench runs the netlist (with seq_sdf's delays) at 80 MHz through 100 resets, asserted at
// every tick of the period in turn and at eighths of a tick after the edge, released in either
// half of the clock, with a positive and a negative tap 3 in turn. Any output bit that changes
// twice within PULSE_NS counts as a pulse: every switch holds for half a tick (6.25 ns) at least.
// Prints "pulses = N", "changes = N" (output changes seen) and "resets = N".
`timescale 1ns/1ps

module seq_glitch;

    parameter real T = 12.5;          // tick (ns): fast mode
    parameter real PULSE_NS = 3.0;    // shortest change-to-change time that is not a pulse
    localparam int NRST = 100;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [3:0]   c3 = 4'd7;
    wire  [160:0] sw_n;

    sequencer dut (.clk(clk), .rst_n(rst_n), .c0(4'd0), .c1(4'd1), .c2(4'd3), .c3(c3),
                   .c4(4'd3), .c5(4'd1), .c6(4'd0), .cf(4'd6), .sw_n(sw_n));

    always #(T/2) clk = ~clk;

    realtime last [161];
    int pulses = 0, changes = 0, resets = 0;
    initial for (int i = 0; i < 161; i++) last[i] = -1.0e9;

    for (genvar g = 0; g < 161; g++) begin : watch
        always @(sw_n[g]) if ($realtime > T) begin
            changes++;
            if ($realtime - last[g] < PULSE_NS) begin
                pulses++;
                if (pulses <= 20)
                    $display("PULSE sw_n[%0d] at %0.3f ns, %0.3f ns after its last change",
                             g, $realtime, $realtime - last[g]);
            end
            last[g] = $realtime;
        end
    end

    initial begin
        for (int r = 0; r < NRST; r++) begin
            #(T);
            c3 = (r % 2) ? 4'hF : 4'd7;   // set in reset; static while the clock runs
            #(T);
            @(negedge clk);
            #(T/8 + (r % 3) * T/2);   // released in the low half, the high half, the low half
            rst_n = 1'b1;
            repeat (80 + 7 * r) @(posedge clk);   // 2 periods, then a tick 7 r further on
            #((r % 8) * T / 8);
            rst_n = 1'b0;
            resets++;
        end
        #(2 * T);
        $display("pulses = %0d", pulses);
        $display("changes = %0d", changes);
        $display("resets = %0d", resets);
        $finish;
    end

endmodule
