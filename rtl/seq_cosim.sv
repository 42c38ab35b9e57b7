// seq_cosim: the sequencer as ngspice's d_cosim sees it (simulation = "ivlng").
//
// d_cosim hands the Verilog top's ports over in their declared order, as one list of input
// bits and one of output bits; inside each port the first pin is the port's most significant
// bit. ngspice's Icarus shim (ivlng) carries each port in one 32-bit word: a wider port loses
// its upper bits (seen with ngspice 45: a 160-bit output port drove only 32 pins, wrongly).
// So the 34 input bits and the 161 output bits are cut into ports of at most 32 bits, declared
// from the most significant down. The instance then reads, as in the design notes ("The
// switch-control vector"):
//   inputs  [CLK RST_N C0_3 C0_2 C0_1 C0_0 ... C6_0 CF_3 .. CF_0]  = din[33] .. din[0]
//   outputs [sw_n[160] sw_n[159] ... sw_n[0]]                        = dout[160] .. dout[0]
// The benches load it with the stock flow's routed netlist of the sequencer, compiled with
// SEQ_SDF naming the routed layout's delays (see the Makefile); the same file also compiles with
// the RTL, without SEQ_SDF.
`timescale 1ns/1ps

module seq_cosim (
    input  wire [1:0]  din_33_32,   // {CLK, RST_N}
    input  wire [31:0] din_31_0,    // {C0, C1, C2, C3, C4, C5, C6, CF}
    output wire        dout_160,
    output wire [31:0] dout_159_128,
    output wire [31:0] dout_127_96,
    output wire [31:0] dout_95_64,
    output wire [31:0] dout_63_32,
    output wire [31:0] dout_31_0
);

    wire [33:0]  din = {din_33_32, din_31_0};
    wire [160:0] dout;
    assign {dout_160, dout_159_128, dout_127_96, dout_95_64, dout_63_32, dout_31_0} = dout;

    sequencer u_seq (
        .clk   (din[33]),
        .rst_n (din[32]),
        .c0    (din[31:28]),
        .c1    (din[27:24]),
        .c2    (din[23:20]),
        .c3    (din[19:16]),
        .c4    (din[15:12]),
        .c5    (din[11:8]),
        .c6    (din[7:4]),
        .cf    (din[3:0]),
        .sw_n  (dout)
    );

`ifdef SEQ_SDF
    // the netlist's delays; a missing file stops the run (zero delays would let it race)
    integer sdf_fd;
    initial begin
        sdf_fd = $fopen(`SEQ_SDF, "r");
        if (sdf_fd == 0)
            $fatal(1, "seq_cosim: no SDF file %s", `SEQ_SDF);
        $fclose(sdf_fd);
        $sdf_annotate(`SEQ_SDF, u_seq);
    end
`endif

endmodule
