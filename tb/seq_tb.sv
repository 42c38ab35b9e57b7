// seq_tb: self-checking bench of the sequencer (rtl/sequencer.sv).
//
// The model below is written from the design notes (doc/design.md, "The switch-control vector"
// and "Timing"), not from the RTL: each switch is on over intervals in half ticks h of the
// period (h = 2c is the first half of tick c, h = 2c + 1 the second), and an interval that runs
// past the period's end (40 1/2 = h 81) carries into h 0 of the next period. Period 0 has no
// previous period: what the previous one would carry in is the reset state. Two points the notes
// leave open are taken as follows: the write slots' W, which closes on falling edges, first
// closes at 0 1/2 of period 0; a CF section with its CF bit 0 stays parked (XV, YV on, XS, YO
// off), as a disabled tap section does.
//
// Every output bit is compared twice a tick, a quarter tick after each clock edge, over whole
// periods, for each programme below; resets land in mid-period, in R and in S, and between
// clock edges, and are released in clk's low half or, twice, in its high half (a falling edge
// then comes first, which the N registers must ignore). Prints each failure (the first MAXSHOW) with its time, switch, expected and seen
// value, then "failures = N" and "checks = N".
`timescale 1ns/1ps

module seq_tb;

    parameter real T = 100.0;         // tick (ns); 100 for the RTL, which has no timing; 12.5 (fast mode) for the gate-level netlist with its delays
    localparam int  NPER = 9;         // periods a programme: every slot of both banks is written
    localparam int  MAXSHOW = 1000;   // failures printed one a line; the rest are counted

    logic         clk = 1'b0;
    logic         rst_n;           // x until the bench drives its first reset edge
    logic [6:0][3:0] c;          // c[k]: tap k, bit 3 sign, 2:0 magnitude
    logic [3:0]   cf;
    wire  [160:0] sw_n;

    sequencer dut (.clk(clk), .rst_n(rst_n), .c0(c[0]), .c1(c[1]), .c2(c[2]), .c3(c[3]),
                   .c4(c[4]), .c5(c[5]), .c6(c[6]), .cf(cf), .sw_n(sw_n));

    always #(T/2) clk = ~clk;

    // ---- the bench's own time: period n, tick t, counted from the first rising edge after reset
    int  n = 0, t = 0;
    bit  started = 0;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            started <= 0; n <= 0; t <= 0;
        end else if (!started) begin
            started <= 1; n <= 0; t <= 0;
        end else if (t == 39) begin
            n <= n + 1; t <= 0;
        end else
            t <= t + 1;

    // ---- model ------------------------------------------------------------------------------
    // on over [a, b) half ticks of period n, b may exceed 80 (carried into the next period)
    function automatic bit iv(int n, int h, int a, int b);
        return (h >= a && h < b) || (n > 0 && h + 80 >= a && h + 80 < b);
    endfunction

    // slot pointer of bank b at the start of period n: bank b's own periods before n
    function automatic int ptr0(int n, int b);
        return (b == 0) ? ((n + 1) / 2) % 4 : (n / 2) % 4;
    endfunction

    // the switch table, 1 = closed; run = 0: reset, or after reset before the first rising edge
    function automatic logic [160:0] model(bit run, int n, int h, logic [27:0] cc, logic [3:0] cf);
        logic [160:0] on;
        int p, s, e, j, bank;
        logic [3:0] ck;
        on = '0;
        if (!run) begin
            // idle: AV, BV, BP, XV, YV, LSR, RFB on; everything else off; SMP low
            for (int b = 0; b < 2; b++) for (int sl = 0; sl < 4; sl++) on[b*12 + sl*3 + 1] = 1;
            for (int k = 0; k < 7; k++) for (int i = 0; i < 3; i++) begin
                on[24 + k*15 + i*5 + 1] = 1;
                on[24 + k*15 + i*5 + 2] = 1;
            end
            for (int q = 0; q < 4; q++) begin
                on[141 + q*4 + 1] = 1;
                on[141 + q*4 + 3] = 1;
            end
            on[158] = 1;
            on[160] = 1;
            return on;
        end
        p = n % 2;
        // hold banks
        for (int b = 0; b < 2; b++)
            for (int sl = 0; sl < 4; sl++) begin
                // W: the write slot tracks; in bank b's own period the old slot opens at 24 and
                // the next (pointer + 1) closes at 24 1/2
                if (b == p)
                    on[b*12 + sl*3 + 0] = (sl == ptr0(n, b) && iv(0, h, (n > 0) ? 0 : 1, 48)) ||
                                          (sl == (ptr0(n, b) + 1) % 4 && h >= 49);
                else
                    on[b*12 + sl*3 + 0] = (sl == ptr0(n, b)) && (n > 0 || h >= 1);
                // BP: open [23 1/2, 24 1/2) for the own bank's write slot
                on[b*12 + sl*3 + 1] = !(b == p && sl == ptr0(n, b) && h >= 47 && h < 49);
                // R: in R_j, slot (pointer - j) mod 4, on [s + 1/2, e)
                for (j = 1; j <= 3; j++)
                    if (sl == (ptr0(n, b) - j + 4) % 4 && h >= 16*(j-1) + 1 && h < 16*j)
                        on[b*12 + sl*3 + 2] = 1;
            end
        // taps
        for (int k = 0; k < 7; k++) begin
            j = (k + 1) / 2;                               // ceil(k / 2); tap 0: [0, 24)
            s = (k == 0) ? 0 : 8 * (j - 1);
            e = (k == 0) ? 24 : 8 * j;
            ck = cc[4*k +: 4];
            for (int i = 0; i < 3; i++) begin
                if (!ck[i]) begin                       // disabled section
                    on[24 + k*15 + i*5 + 1] = 1;
                    on[24 + k*15 + i*5 + 2] = 1;
                end else if (!ck[3]) begin              // positive
                    on[24 + k*15 + i*5 + 0] = h >= 2*s + 1 && h < 2*e;        // AT main
                    on[24 + k*15 + i*5 + 1] = !iv(n, h, 2*s, 2*e + 1);        // AV
                    on[24 + k*15 + i*5 + 2] = !iv(n, h, 2*e - 1, 81);         // BV reference
                    on[24 + k*15 + i*5 + 4] = (cf != 0) && h >= 49 && h < 80; // BS
                end else begin                             // negative
                    on[24 + k*15 + i*5 + 1] = !iv(n, h, 2*e - 1, 2*e + 1);    // AV reference
                    on[24 + k*15 + i*5 + 2] = !iv(n, h, 2*s, 81);             // BV
                    on[24 + k*15 + i*5 + 3] = h >= 2*s + 1 && h < 2*e;        // BT main
                    on[24 + k*15 + i*5 + 4] = (cf != 0) && h >= 49 && h < 80; // BS
                end
            end
            // mux: an even tap reads the own bank, an odd tap the other; bank 0 on BE, 1 on BO
            if (k > 0) begin
                bank = (k % 2 == 0) ? p : 1 - p;
                on[129 + (k-1)*2 + bank] = h >= 2*s + 1 && h < 2*e;
            end
        end
        // CF sections, C_LS, SMP, RFB
        for (int q = 0; q < 4; q++) begin
            on[141 + q*4 + 0] = cf[q] && h >= 49 && h < 80;                   // XS
            on[141 + q*4 + 1] = !cf[q] || !iv(n, h, 48, 81);                  // XV
            on[141 + q*4 + 2] = cf[q] && h >= 49 && h < 80;                   // YO
            on[141 + q*4 + 3] = !cf[q] || !iv(n, h, 48, 81);                  // YV
        end
        on[157] = (cf != 0) && h >= 49 && h < 80;                             // LSS
        on[158] = (cf == 0) || !iv(n, h, 48, 81);                             // LSR
        on[159] = h >= 48 && h < 79;                                          // SMP
        on[160] = h >= 49 && h < 79;                                          // RFB
        return on;
    endfunction

    // ---- switch names for the failure lines --------------------------------------------------
    function automatic string swname(int x);
        string nm [5] = '{"AT", "AV", "BV", "BT", "BS"};
        string sm [3] = '{"W", "BP", "R"};
        string fm [4] = '{"XS", "XV", "YO", "YV"};
        if (x < 24)  return $sformatf("%s[%0d][%0d]", sm[x % 3], x / 12, (x % 12) / 3);
        if (x < 129) return $sformatf("%s[%0d][%0d]", nm[(x - 24) % 5], (x - 24) / 15, ((x - 24) % 15) / 5);
        if (x < 141) return $sformatf("%s[%0d]", ((x - 129) % 2) ? "MO" : "ME", (x - 129) / 2 + 1);
        if (x < 157) return $sformatf("%s[%0d]", fm[(x - 141) % 4], (x - 141) / 4);
        case (x)
            157: return "LSS";
            158: return "LSR";
            159: return "SMP";
            default: return "RFB";
        endcase
    endfunction

    // ---- checker: a quarter tick after each edge ---------------------------------------------
    // A reset asserted just before a check reaches the outputs of the gate-level netlist through
    // its reset tree and output gates (1.3 ns at the typical corner were seen): such a check
    // waits until TRST after reset's fall (0 for the RTL, which has no delays).
    parameter real TRST = 0.0;
    realtime t_rst = -1.0e9;
    always @(negedge rst_n) t_rst = $realtime;
    int failures = 0, checks = 0;
    task automatic check(int h);
        logic [160:0] want, seen;
        if (rst_n === 1'b0 && $realtime - t_rst < TRST)
            #(TRST - ($realtime - t_rst));
        want = model(started && rst_n, n, h, c, cf);
        seen = ~sw_n;
        for (int x = 0; x < 161; x++) begin
            checks++;
            if (seen[x] !== want[x]) begin
                failures++;
                if (failures <= MAXSHOW)
                    $display("FAIL t=%0.2f ns period %0d tick %0d%s rst_n=%b: %s (sw_n[%0d]) expected %0s, seen %0s",
                             $realtime, n, h / 2, (h % 2) ? "+1/2" : "", rst_n, swname(x), x,
                             want[x] ? "closed" : "open",
                             (seen[x] === 1'b1) ? "closed" : (seen[x] === 1'b0) ? "open" : "unknown");
            end
        end
    endtask
    bit checking = 0;
    always @(posedge clk) if (checking) begin #(T/4) check(started ? 2*t : 0); end
    always @(negedge clk) if (checking) begin #(T/4) check(started ? 2*t + 1 : 0); end

    // ---- programmes ---------------------------------------------------------------------------
    task automatic prog(input logic [3:0] p0, p1, p2, p3, p4, p5, p6, pf);
        c[0] = p0; c[1] = p1; c[2] = p2; c[3] = p3; c[4] = p4; c[5] = p5; c[6] = p6; cf = pf;
    endtask

    // a reset that lands at tick `at` of the running period, `frac` of a tick after its rising
    // edge, held for `len` ticks; the programme changes inside it; released an eighth of a tick
    // after a falling edge (release_high = 0) or after a rising one (1); then np periods run
    bit release_high = 0;
    task automatic run_prog(int np, int at, real frac, int len, input logic [3:0] p0, p1, p2, p3, p4, p5, p6, pf);
        if (started) begin
            while (t != at) @(posedge clk);
            #(frac * T);
        end
        rst_n = 1'b0;
        #(len * T / 3);
        prog(p0, p1, p2, p3, p4, p5, p6, pf);
        #(len * T * 2 / 3);
        if (release_high) begin          // release between edges: in clk's high half
            @(posedge clk); #(T/8);
        end else begin                   // or in its low half
            @(negedge clk); #(T/8);
        end
        rst_n = 1'b1;
        repeat (40 * np) @(posedge clk);
    endtask

    initial begin
        prog(4'h1, 4'h2, 4'h3, 4'h4, 4'h5, 4'h6, 4'h7, 4'h8);
        #1 rst_n = 1'b0;
        #(T/8);
        checking = 1;
        // default-like signed programme (sign bit 3), CF 8
        run_prog(NPER, 0, 0.0, 3, 4'h3, 4'h5, 4'hA, 4'h7, 4'hF, 4'h2, 4'h9, 4'h8);
        // the largest values: every section of every tap, all CF sections; reset in R2
        run_prog(NPER, 13, 0.3, 2, 4'h7, 4'h7, 4'h7, 4'h7, 4'h7, 4'h7, 4'h7, 4'hF);
        // the largest negative values; reset in S
        run_prog(NPER, 31, 0.6, 4, 4'hF, 4'hF, 4'hF, 4'hF, 4'hF, 4'hF, 4'hF, 4'hF);
        // zero coefficients (with and without the sign bit), one section each, CF 1; reset in R1
        run_prog(NPER, 5, 0.4, 1, 4'h0, 4'h8, 4'h1, 4'hA, 4'h0, 4'hC, 4'h8, 4'h1);
        // all coefficients zero, CF 0: the summer parked, the reads and SMP still run
        run_prog(NPER, 23, 0.7, 2, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0);
        // CF = 0 with coefficients set: no BS closes
        run_prog(NPER, 39, 0.2, 2, 4'h7, 4'hF, 4'h5, 4'hD, 4'h3, 4'hB, 4'h1, 4'h0);
        // tap 0 positive, alone; single CF sections; this reset and the next are released in
        // clk's high half, so a falling edge comes before the first rising one
        release_high = 1;
        run_prog(NPER, 24, 0.5, 2, 4'h4, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h2);
        // tap 0 negative, alone
        run_prog(NPER, 16, 0.9, 2, 4'hC, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h0, 4'h4);
        release_high = 0;
        // alternating signs, mixed sections; reset at the period's last tick
        run_prog(NPER, 39, 0.8, 1, 4'hE, 4'h6, 4'h9, 4'h3, 4'hB, 4'h5, 4'hF, 4'h6);
        // a short run broken by a reset in mid-period, then the same programme again
        run_prog(2, 8, 0.1, 1, 4'h2, 4'hC, 4'h4, 4'h9, 4'h1, 4'hE, 4'h6, 4'hB);
        run_prog(NPER, 29, 0.45, 2, 4'h2, 4'hC, 4'h4, 4'h9, 4'h1, 4'hE, 4'h6, 4'hB);
        checking = 0;
        #(T);
        if (failures > MAXSHOW)
            $display("(%0d further failures counted, not printed)", failures - MAXSHOW);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
