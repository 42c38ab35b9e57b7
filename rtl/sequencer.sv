// sequencer: the switch controls of dabtapfilter (design notes, "dabtapfilter: design notes",
// sections "The switch-control vector" and "Timing").
//
// One period is 40 ticks of clk; tick c starts at a rising edge, c + 1/2 is the falling edge.
// The first rising edge after rst_n rises starts tick 0 of period 0 (parity 0, both slot
// pointers 0).
//
// Structure:
//  - the period's state: tick counter (6) on clk; parity (1) and its complement (1), two slot
//    pointers (2 x 2) and run flag (1) behind clock gate A (below);
//  - phase registers: each timing waveform w(h) (h in half ticks) is made of one posedge
//    register P, which holds its value for a whole tick [c, c+1), and one negedge register N,
//    which holds it for [c+1/2, c+3/2). A switch that closes on a falling edge and opens on a
//    rising one is P & N; one that opens on a rising edge and closes on a falling one is
//    ~(P | N). P and N never change on the same edge, so the gate after them cannot glitch;
//  - section gating by the static c and cf pins after the registers (pins never change while
//    the clock runs).
//  - clock gating: the phase registers sit behind two of the kit's integrated clock gates
//    (sg13g2_lgcp_1: a latch open while clk is low, then clk AND the latched enable). A gate's
//    enable is latched at the rising edge that opens a tick, so it is computed from the state
//    before that edge (cnt_nx, the tick that starts) and holds for the whole tick; it passes
//    that edge to the group's P registers and the falling edge half a tick later to its N
//    registers (those take the falling edge of the gated clock). Each gate opens only in the
//    ticks in which some register of its group can change, so every register takes what it
//    would take on every edge:
//      A  (win, bvn, s, w, r, rfb: 26 P and 25 N registers; parity and its complement, slot
//         pointers and run flag) change only in ticks 0, 8, 16 and 24 (the windows' and S's
//         bounds; the period and the run flag start at tick 0, the slot pointers advance into
//         tick 24): enable cnt_nx[2:0] == 0, 4 ticks of 40;
//      B  (bvp_n, avn_n, bp_n, n39_n, rfb_n: 18 N registers) change only in ticks 0, 7, 8, 15,
//         16, 23, 24 and 39: enable cnt_nx[2:0] is 0 or 7, 9 ticks of 40 (tick 31 needlessly).
//    Both enables are ANDed with rst_n: the N registers take nothing until the first rising
//    edge after reset (run = 0), and rst_n high at a rising edge is what sets run there. The
//    gates change which edges arrive, never what a register takes, so P and N still never
//    change on the same edge and the gates after them stay glitch-free. The clock tree builder
//    sees both gated clocks, as it sees clk, since no inverter stands before a gate.
// rst_n (asynchronous, active low) clears every register; every switch is then idle. Each output
// moves only towards its idle value as any register clears, so it changes once while the reset
// tree clears the registers one after another (see "Reset" above the switch controls).
// Flops: the counter's 6 on clk; 7 of the period's state and 69 phase registers behind the two
// gates (the stock flow's synthesis merges those with equal inputs, such as bvn_p[0] and
// bvn_p[1]; its count is in the design notes, "The sequencer through the stock flow").
`timescale 1ns/1ps

module sequencer (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [3:0]   c0, c1, c2, c3, c4, c5, c6, // bit 3 sign (1 = negative), 2:0 magnitude
    input  logic [3:0]   cf,                         // feedback sections 1, 2, 4, 8 Cu; 0 parks
    output logic [160:0] sw_n                        // active low: 0 closes the switch
);

    // ---- the period's state -------------------------------------------------------------------
    logic [5:0] cnt;        // tick 0..39
    logic       par;        // period parity: bank par is the own bank
    logic       parb;       // ~par while running, 0 in reset (the parity mux, below)
    logic [1:0] wptr [2];   // write slot of bank 0 (even) and bank 1 (odd)
    logic       run;        // 0 until the first rising edge after reset

    // values that the posedge registers take at this edge (the tick that starts now)
    logic [5:0] cnt_nx;
    logic       par_nx;
    logic [1:0] wptr_nx [2];
    always_comb begin
        cnt_nx     = 6'd0;
        par_nx     = par;
        wptr_nx[0] = wptr[0];
        wptr_nx[1] = wptr[1];
        if (run) begin
            cnt_nx = (cnt == 6'd39) ? 6'd0 : cnt + 6'd1;
            if (cnt == 6'd39)
                par_nx = ~par;
            // the own bank's pointer advances at tick 24
            if (cnt == 6'd23)
                wptr_nx[par] = wptr[par] + 2'd1;
        end
    end

    // ---- clock gates (the enables are settled well before the rising edge that latches them)
    wire en_a = rst_n & (cnt_nx[2:0] == 3'd0);                             // ticks 0, 8, 16, 24
    wire en_b = rst_n & ((cnt_nx[2:0] == 3'd0) | (cnt_nx[2:0] == 3'd7));   // and 7, 15, 23, 31, 39
    wire gclk_a, gclk_b;
    sg13g2_lgcp_1 u_cg_a (.GCLK(gclk_a), .CLK(clk), .GATE(en_a));
    sg13g2_lgcp_1 u_cg_b (.GCLK(gclk_b), .CLK(clk), .GATE(en_b));

    // parity, slot pointers and run flag: they change only where cnt_nx is 0 (parity; run, at the
    // first edge after reset, where cnt_nx is 0 too) or 24 (pointers), so they sit behind gate A
    always_ff @(posedge gclk_a or negedge rst_n)
        if (!rst_n) begin
            par     <= 1'b0;
            parb    <= 1'b0;
            wptr[0] <= 2'd0;
            wptr[1] <= 2'd0;
            run     <= 1'b0;
        end else begin
            par     <= par_nx;
            parb    <= ~par_nx;
            wptr[0] <= wptr_nx[0];
            wptr[1] <= wptr_nx[1];
            run     <= 1'b1;
        end

    // the counter on clk itself: the gates' enables come from it
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cnt <= 6'd0;
        else
            cnt <= cnt_nx;

    // ---- read windows ---------------------------------------------------------------------
    // window 0: tap 0, [0, 24); window j = 1..3: R_j = [8(j-1), 8j)
    function automatic logic [5:0] ws(input int w);   // window start
        return (w == 0) ? 6'd0 : 6'(8 * (w - 1));
    endfunction
    function automatic logic [5:0] we(input int w);   // window end
        return (w == 0) ? 6'd24 : 6'(8 * w);
    endfunction
    function automatic logic in_win(input logic [5:0] t, input int w);
        return (t >= ws(w)) && (t < we(w));
    endfunction

    // Per window w, from tick t (P: t = cnt_nx; N: t = cnt):
    //   win:  t in [s, e)        main = P & N: on [s+1/2, e); AV of a positive tap ~(P | N): off [s, e+1/2)
    //   bvp:  N only, t >= e-1   BV of a positive tap off [e-1/2, 40+1/2)
    //   avn:  N only, t == e-1   AV of a negative tap off [e-1/2, e+1/2)
    //   bvn:  t >= s             BV of a negative tap ~(P | N): off [s, 40+1/2)
    logic [3:0] win_p, win_n, bvp_n, avn_n, bvn_p, bvn_n;

    // ---- summing phase S = [24, 40) ---------------------------------------------------------
    //   s_p, s_n: t >= 24        BS, XS, YO, LSS = P & N: on [24+1/2, 40);
    //                            XV, YV, LSR = ~(P | N): off [24, 40+1/2)
    //   n39_n:  N only, t != 39  SMP = s_p & n39_n: high [24, 39+1/2)
    //   rfb_p:  t < 24           RFB = ~(rfb_p | rfb_n): on [24+1/2, 39+1/2), and in reset and
    //   rfb_n:  N only, t < 24 or t == 39       until the first rising edge after it
    logic s_p, s_n, n39_n, rfb_p, rfb_n;

    // ---- hold-bank slots (index b*4 + s) ----------------------------------------------------
    //   w_p, w_n: slot is the write slot    W = P & N: the old slot opens at 24, the next closes at 24+1/2
    //   r_p, r_n: slot is read in tick t    R = P & N: on [8(j-1)+1/2, 8j)
    //   bp_n:     N only, own period, t == 23, slot is the write slot: BP off [23+1/2, 24+1/2)
    logic [7:0] w_p, w_n, r_p, r_n, bp_n;

    function automatic logic reads(input logic [5:0] t, input logic [1:0] ptr, input logic [1:0] s);
        // bank reads slot (wptr - j) mod 4 in R_j
        logic [1:0] j;
        j = (t < 6'd8) ? 2'd1 : (t < 6'd16) ? 2'd2 : 2'd3;
        return (t < 6'd24) && (s == ptr - j);
    endfunction

    // group A, P registers
    always_ff @(posedge gclk_a or negedge rst_n)
        if (!rst_n) begin
            win_p <= '0;
            bvn_p <= '0;
            s_p   <= 1'b0;
            rfb_p <= 1'b0;
            w_p   <= '0;
            r_p   <= '0;
        end else begin
            for (int w = 0; w < 4; w++) begin
                win_p[w] <= in_win(cnt_nx, w);
                bvn_p[w] <= cnt_nx >= ws(w);
            end
            s_p   <= cnt_nx >= 6'd24;
            rfb_p <= cnt_nx < 6'd24;
            for (int b = 0; b < 2; b++)
                for (int s = 0; s < 4; s++) begin
                    w_p[b*4+s] <= wptr_nx[b] == 2'(s);
                    r_p[b*4+s] <= reads(cnt_nx, wptr_nx[b], 2'(s));
                end
        end

    // group A, N registers
    always_ff @(negedge gclk_a or negedge rst_n)
        if (!rst_n) begin
            win_n <= '0;
            bvn_n <= '0;
            s_n   <= 1'b0;
            w_n   <= '0;
            r_n   <= '0;
        end else begin
            for (int w = 0; w < 4; w++) begin
                win_n[w] <= in_win(cnt, w);
                bvn_n[w] <= cnt >= ws(w);
            end
            s_n <= cnt >= 6'd24;
            for (int b = 0; b < 2; b++)
                for (int s = 0; s < 4; s++) begin
                    w_n[b*4+s] <= wptr[b] == 2'(s);
                    r_n[b*4+s] <= reads(cnt, wptr[b], 2'(s));
                end
        end

    // group B, N registers
    always_ff @(negedge gclk_b or negedge rst_n)
        if (!rst_n) begin
            bvp_n <= '0;
            avn_n <= '0;
            n39_n <= 1'b0;
            rfb_n <= 1'b0;
            bp_n  <= '0;
        end else begin
            for (int w = 0; w < 4; w++) begin
                bvp_n[w] <= cnt >= we(w) - 6'd1;
                avn_n[w] <= cnt == we(w) - 6'd1;
            end
            n39_n <= cnt != 6'd39;
            rfb_n <= (cnt < 6'd24) || (cnt == 6'd39);
            for (int b = 0; b < 2; b++)
                for (int s = 0; s < 4; s++)
                    bp_n[b*4+s] <= (par == 1'(b)) && (cnt == 6'd23) && (wptr[b] == 2'(s));
        end

    // ---- phases -----------------------------------------------------------------------------
    logic [3:0] main, avp_on, bvp_on, avn_on, bvn_on;
    always_comb
        for (int w = 0; w < 4; w++) begin
            main[w]   = win_p[w] & win_n[w];
            avp_on[w] = ~(win_p[w] | win_n[w]);
            bvp_on[w] = ~bvp_n[w];
            avn_on[w] = ~avn_n[w];
            bvn_on[w] = ~(bvn_p[w] | bvn_n[w]);
        end
    wire s_on   = s_p & s_n;        // [24+1/2, 40)
    wire s_off  = ~(s_p | s_n);     // outside [24, 40+1/2)
    wire smp_on = s_p & n39_n;      // [24, 39+1/2)

    // ---- switch controls, gated by the static pins ------------------------------------------
    // Reset: an asynchronous reset clears the registers through the reset tree one after another,
    // so each output is a function that moves only towards its reset value as any register
    // clears (a closed-in-reset switch of registers that are 0 when it is closed, ~(P | N) or
    // ~N; an open-in-reset one of registers that are 1 when it is closed, P & N); such an output
    // changes once at reset. Hence parb for the parity mux, n39_n for SMP and rfb_p, rfb_n for
    // RFB: main & ~par, s_p & ~e39 and (s_on & ~e39) | ~run pulsed there (RFB did, 0.25 to
    // 0.33 ns, in the routed netlist: failure note F27).
    wire [27:0] c = {c6, c5, c4, c3, c2, c1, c0};    // tap k in c[4k+3 : 4k]
    wire cf_on = |cf;               // CF = 0: the summer stays parked

    logic [160:0] on;               // 1 = switch closed
    always_comb begin
        on = '0;
        // hold banks: W, BP, R of bank b, slot s
        for (int b = 0; b < 2; b++)
            for (int s = 0; s < 4; s++) begin
                on[b*12 + s*3 + 0] = w_p[b*4+s] & w_n[b*4+s];
                on[b*12 + s*3 + 1] = ~bp_n[b*4+s];
                on[b*12 + s*3 + 2] = r_p[b*4+s] & r_n[b*4+s];
            end
        // tap sections: AT AV BV BT BS of tap k, section i
        // (window of tap k: (k + 1) / 2, which is 0 for tap 0)
        for (int k = 0; k < 7; k++)
            for (int i = 0; i < 3; i++) begin
                on[24 + k*15 + i*5 + 0] = c[4*k+i] & ~c[4*k+3] & main[(k + 1) / 2];  // AT
                on[24 + k*15 + i*5 + 1] = ~c[4*k+i] |
                                          (c[4*k+3] ? avn_on[(k + 1) / 2]
                                                    : avp_on[(k + 1) / 2]);          // AV
                on[24 + k*15 + i*5 + 2] = ~c[4*k+i] |
                                          (c[4*k+3] ? bvn_on[(k + 1) / 2]
                                                    : bvp_on[(k + 1) / 2]);          // BV
                on[24 + k*15 + i*5 + 3] = c[4*k+i] &  c[4*k+3] & main[(k + 1) / 2];  // BT
                on[24 + k*15 + i*5 + 4] = c[4*k+i] & cf_on & s_on;                   // BS
            end
        // parity mux of taps 1..6: an even tap reads the own bank (par), an odd tap the other;
        // bank 0 feeds BE (ME), bank 1 feeds BO (MO). Not gated by the coefficients, so every
        // slot is read in every period whatever the programme (the read loss stays fixed).
        // par changes at tick 0, where main's N register still holds the switch open.
        for (int k = 1; k < 7; k++) begin
            on[129 + (k-1)*2 + 0] = main[(k + 1) / 2] & ((k % 2 == 0) ? parb : par);    // ME
            on[129 + (k-1)*2 + 1] = main[(k + 1) / 2] & ((k % 2 == 1) ? parb : par);    // MO
        end
        // feedback sections: XS XV YO YV of section j
        for (int j = 0; j < 4; j++) begin
            on[141 + j*4 + 0] = cf[j] & s_on;                                           // XS
            on[141 + j*4 + 1] = ~cf[j] | s_off;                                         // XV
            on[141 + j*4 + 2] = cf[j] & s_on;                                           // YO
            on[141 + j*4 + 3] = ~cf[j] | s_off;                                         // YV
        end
        on[157] = cf_on & s_on;                                                         // LSS
        on[158] = ~cf_on | s_off;                                                       // LSR
        on[159] = smp_on;                                                               // SMP
        // bank buffers' class-AB refresh: closed while the followers idle in S, [24+1/2, 39+1/2),
        // and in reset and until the first tick, so the floating gates start defined;
        // open from 39+1/2 through R1..R3, a tick before the first read closes
        on[160] = ~(rfb_p | rfb_n);                                                     // RFB
    end

    assign sw_n = ~on;

endmodule
