* seqdrv: the sequencer and its switch drivers.
*
* The logic is the stock flow's routed netlist of rtl/sequencer.sv (SEQ_GL in the Makefile: clock
* gates, clock tree, buffers and hold delays as they would be built), compiled by Icarus with the
* kit's cell models into build/gl/seq_cosim.vvp with zero delays, and run inside ngspice by the
* d_cosim code model (simulation "ivlng"). With the routed layout's delays (its SDF) d_cosim put
* switch edges wrong in slow mode (func at 250 kS/s read 3.5..5.4 % against 0.374 % with zero
* delays and with the RTL; failure note F33), so the delays are held in Icarus alone (seq_tb_gl,
* seq_reset_gl, seq_glitch_gl). adc_bridge takes the 34 logic inputs at
* vdd/2; d_cosim sees them as one list, din[33] (CLK) first, and gives one list of outputs,
* sw_n[160] first (see rtl/seq_cosim.sv); dac_bridge makes them 0 / vdd levels (to ground) with
* 0.2 ns edges. From there on there is nothing ideal: one kit cell per control, at transistor
* level (seqdrv_cells).
*
* The drivers are their own subcircuit, seqdrv_cells (src/seqdrv_cells.spice, with their sizes),
* shared with the gate-level variant of this block (src/seqdrv_gl.spice).
*
* Run (seq_edges at tt, fast mode): CLK at vdd/2 to gate at vdd/2 1.26..1.56 ns with zero-delay
* logic (the RTL's runs; 0.46..0.77 ns when d_cosim's delay was 0.2 ns), 1.79..2.57 ns with the
* routed netlist's SDF (scratch run, 0 of 1162 edges wrong); 10-90 % edges <= 0.11 ns but YO1/YO2
* (<= 0.21 ns) and SMP (0.17 ns); YO0, YO3, XS0, XS3 did not switch there (CF = 6, then 0). The
* bridges' delays (0.1 ns in, 1 ns in d_cosim) stand for the logic's own (clock gates and tree, clock
* to output, output gates: 0.5..1.0 ns more in the routed netlist than the 1 ns).
* d_cosim's delay: ngspice's d_cosim cannot take back a time step. When the Verilog answers an input
* event and the analog step that ends after it is longer than the delay, d_cosim shortens the step
* to deliver the output; a shorter step rejected after that leaves the analog time behind the
* Verilog's, and the Icarus shim prints "Error: time reversal" (seen at ss_cold in the step bench,
* 45 and 34 ps at the first clock edges after reset, which voids the run). With 1 ns, ngspice's own
* default, the steps that follow a clock edge stay inside the delay, so d_cosim seldom has to
* shorten one: the same step run at ss_cold printed no reversal, and its taps figure moved from
* 1.072 % (read off the voided run's waveforms) to 1.069 %.
* At time 0 (and in the operating point) d_cosim drives every output 0, so every switch is
* closed until the Verilog's reset state arrives about 1.2 ns later; hold RST_N low at the start.
.include seqdrv_cells.spice

* The supply port is VPWR inside this block (the top connects it to VDD by position): ngspice (45)
* replaces a node token named like a .param (vdd) far down a long instance line, which left the
* drivers unpowered without an error when it was called VDD.
.subckt seqdrv CLK RST_N
+ C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 VPWR VSS
+ W00 W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03 W03_N BP03 R03
+ R03_N W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N W13 W13_N
+ BP13 R13 R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02 AT10
+ AV10 BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20 BT20 BS20
+ AT21 AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31
+ BS31 AT32 AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42
+ BT42 BS42 AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52 AT60 AV60
+ BV60 BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3 MO3 ME4
+ MO4 ME5 MO5 ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N
+ YV2 YV2_N XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB

* ---- logic inputs, threshold vdd/2
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
AIN [ CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 ] [ d_CLK
+ d_RST_N d_C0_3 d_C0_2 d_C0_1 d_C0_0 d_C1_3 d_C1_2 d_C1_1 d_C1_0 d_C2_3 d_C2_2 d_C2_1 d_C2_0
+ d_C3_3 d_C3_2 d_C3_1 d_C3_0 d_C4_3 d_C4_2 d_C4_1 d_C4_0 d_C5_3 d_C5_2 d_C5_1 d_C5_0 d_C6_3
+ d_C6_2 d_C6_1 d_C6_0 d_CF_3 d_CF_2 d_CF_1 d_CF_0 ] seq_in

* ---- the sequencer: din = {CLK, RST_N, C0..C6, CF}, dout = sw_n[160:0]
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/gl/seq_cosim.vvp"]
+ delay=1n
ASEQ [ d_CLK d_RST_N d_C0_3 d_C0_2 d_C0_1 d_C0_0 d_C1_3 d_C1_2 d_C1_1 d_C1_0 d_C2_3 d_C2_2
+ d_C2_1 d_C2_0 d_C3_3 d_C3_2 d_C3_1 d_C3_0 d_C4_3 d_C4_2 d_C4_1 d_C4_0 d_C5_3 d_C5_2 d_C5_1
+ d_C5_0 d_C6_3 d_C6_2 d_C6_1 d_C6_0 d_CF_3 d_CF_2 d_CF_1 d_CF_0 ] [ dn_RFB dn_SMP dn_LSR dn_LSS dn_YV3
+ dn_YO3 dn_XV3 dn_XS3 dn_YV2 dn_YO2 dn_XV2 dn_XS2 dn_YV1 dn_YO1 dn_XV1 dn_XS1 dn_YV0 dn_YO0
+ dn_XV0 dn_XS0 dn_MO6 dn_ME6 dn_MO5 dn_ME5 dn_MO4 dn_ME4 dn_MO3 dn_ME3 dn_MO2 dn_ME2 dn_MO1
+ dn_ME1 dn_BS62 dn_BT62 dn_BV62 dn_AV62 dn_AT62 dn_BS61 dn_BT61 dn_BV61 dn_AV61 dn_AT61 dn_BS60
+ dn_BT60 dn_BV60 dn_AV60 dn_AT60 dn_BS52 dn_BT52 dn_BV52 dn_AV52 dn_AT52 dn_BS51 dn_BT51
+ dn_BV51 dn_AV51 dn_AT51 dn_BS50 dn_BT50 dn_BV50 dn_AV50 dn_AT50 dn_BS42 dn_BT42 dn_BV42
+ dn_AV42 dn_AT42 dn_BS41 dn_BT41 dn_BV41 dn_AV41 dn_AT41 dn_BS40 dn_BT40 dn_BV40 dn_AV40
+ dn_AT40 dn_BS32 dn_BT32 dn_BV32 dn_AV32 dn_AT32 dn_BS31 dn_BT31 dn_BV31 dn_AV31 dn_AT31
+ dn_BS30 dn_BT30 dn_BV30 dn_AV30 dn_AT30 dn_BS22 dn_BT22 dn_BV22 dn_AV22 dn_AT22 dn_BS21
+ dn_BT21 dn_BV21 dn_AV21 dn_AT21 dn_BS20 dn_BT20 dn_BV20 dn_AV20 dn_AT20 dn_BS12 dn_BT12
+ dn_BV12 dn_AV12 dn_AT12 dn_BS11 dn_BT11 dn_BV11 dn_AV11 dn_AT11 dn_BS10 dn_BT10 dn_BV10
+ dn_AV10 dn_AT10 dn_BS02 dn_BT02 dn_BV02 dn_AV02 dn_AT02 dn_BS01 dn_BT01 dn_BV01 dn_AV01
+ dn_AT01 dn_BS00 dn_BT00 dn_BV00 dn_AV00 dn_AT00 dn_R13 dn_BP13 dn_W13 dn_R12 dn_BP12 dn_W12
+ dn_R11 dn_BP11 dn_W11 dn_R10 dn_BP10 dn_W10 dn_R03 dn_BP03 dn_W03 dn_R02 dn_BP02 dn_W02 dn_R01
+ dn_BP01 dn_W01 dn_R00 dn_BP00 dn_W00 ] seq_logic

* ---- sw_n to analog levels, 0.2 ns edges
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
AOUT [ dn_W00 dn_BP00 dn_R00 dn_W01 dn_BP01 dn_R01 dn_W02 dn_BP02 dn_R02 dn_W03 dn_BP03 dn_R03
+ dn_W10 dn_BP10 dn_R10 dn_W11 dn_BP11 dn_R11 dn_W12 dn_BP12 dn_R12 dn_W13 dn_BP13 dn_R13
+ dn_AT00 dn_AV00 dn_BV00 dn_BT00 dn_BS00 dn_AT01 dn_AV01 dn_BV01 dn_BT01 dn_BS01 dn_AT02
+ dn_AV02 dn_BV02 dn_BT02 dn_BS02 dn_AT10 dn_AV10 dn_BV10 dn_BT10 dn_BS10 dn_AT11 dn_AV11
+ dn_BV11 dn_BT11 dn_BS11 dn_AT12 dn_AV12 dn_BV12 dn_BT12 dn_BS12 dn_AT20 dn_AV20 dn_BV20
+ dn_BT20 dn_BS20 dn_AT21 dn_AV21 dn_BV21 dn_BT21 dn_BS21 dn_AT22 dn_AV22 dn_BV22 dn_BT22
+ dn_BS22 dn_AT30 dn_AV30 dn_BV30 dn_BT30 dn_BS30 dn_AT31 dn_AV31 dn_BV31 dn_BT31 dn_BS31
+ dn_AT32 dn_AV32 dn_BV32 dn_BT32 dn_BS32 dn_AT40 dn_AV40 dn_BV40 dn_BT40 dn_BS40 dn_AT41
+ dn_AV41 dn_BV41 dn_BT41 dn_BS41 dn_AT42 dn_AV42 dn_BV42 dn_BT42 dn_BS42 dn_AT50 dn_AV50
+ dn_BV50 dn_BT50 dn_BS50 dn_AT51 dn_AV51 dn_BV51 dn_BT51 dn_BS51 dn_AT52 dn_AV52 dn_BV52
+ dn_BT52 dn_BS52 dn_AT60 dn_AV60 dn_BV60 dn_BT60 dn_BS60 dn_AT61 dn_AV61 dn_BV61 dn_BT61
+ dn_BS61 dn_AT62 dn_AV62 dn_BV62 dn_BT62 dn_BS62 dn_ME1 dn_MO1 dn_ME2 dn_MO2 dn_ME3 dn_MO3
+ dn_ME4 dn_MO4 dn_ME5 dn_MO5 dn_ME6 dn_MO6 dn_XS0 dn_XV0 dn_YO0 dn_YV0 dn_XS1 dn_XV1 dn_YO1
+ dn_YV1 dn_XS2 dn_XV2 dn_YO2 dn_YV2 dn_XS3 dn_XV3 dn_YO3 dn_YV3 dn_LSS dn_LSR dn_SMP dn_RFB ] [ sn_W00
+ sn_BP00 sn_R00 sn_W01 sn_BP01 sn_R01 sn_W02 sn_BP02 sn_R02 sn_W03 sn_BP03 sn_R03 sn_W10
+ sn_BP10 sn_R10 sn_W11 sn_BP11 sn_R11 sn_W12 sn_BP12 sn_R12 sn_W13 sn_BP13 sn_R13 sn_AT00
+ sn_AV00 sn_BV00 sn_BT00 sn_BS00 sn_AT01 sn_AV01 sn_BV01 sn_BT01 sn_BS01 sn_AT02 sn_AV02
+ sn_BV02 sn_BT02 sn_BS02 sn_AT10 sn_AV10 sn_BV10 sn_BT10 sn_BS10 sn_AT11 sn_AV11 sn_BV11
+ sn_BT11 sn_BS11 sn_AT12 sn_AV12 sn_BV12 sn_BT12 sn_BS12 sn_AT20 sn_AV20 sn_BV20 sn_BT20
+ sn_BS20 sn_AT21 sn_AV21 sn_BV21 sn_BT21 sn_BS21 sn_AT22 sn_AV22 sn_BV22 sn_BT22 sn_BS22
+ sn_AT30 sn_AV30 sn_BV30 sn_BT30 sn_BS30 sn_AT31 sn_AV31 sn_BV31 sn_BT31 sn_BS31 sn_AT32
+ sn_AV32 sn_BV32 sn_BT32 sn_BS32 sn_AT40 sn_AV40 sn_BV40 sn_BT40 sn_BS40 sn_AT41 sn_AV41
+ sn_BV41 sn_BT41 sn_BS41 sn_AT42 sn_AV42 sn_BV42 sn_BT42 sn_BS42 sn_AT50 sn_AV50 sn_BV50
+ sn_BT50 sn_BS50 sn_AT51 sn_AV51 sn_BV51 sn_BT51 sn_BS51 sn_AT52 sn_AV52 sn_BV52 sn_BT52
+ sn_BS52 sn_AT60 sn_AV60 sn_BV60 sn_BT60 sn_BS60 sn_AT61 sn_AV61 sn_BV61 sn_BT61 sn_BS61
+ sn_AT62 sn_AV62 sn_BV62 sn_BT62 sn_BS62 sn_ME1 sn_MO1 sn_ME2 sn_MO2 sn_ME3 sn_MO3 sn_ME4
+ sn_MO4 sn_ME5 sn_MO5 sn_ME6 sn_MO6 sn_XS0 sn_XV0 sn_YO0 sn_YV0 sn_XS1 sn_XV1 sn_YO1 sn_YV1
+ sn_XS2 sn_XV2 sn_YO2 sn_YV2 sn_XS3 sn_XV3 sn_YO3 sn_YV3 sn_LSS sn_LSR sn_SMP sn_RFB ] seq_out

* ---- the drivers (src/seqdrv_cells.spice), fed with sw_n at analog levels
XDRV VPWR VSS sn_RFB sn_SMP sn_LSR sn_LSS sn_YV3 sn_YO3 sn_XV3 sn_XS3 sn_YV2 sn_YO2 sn_XV2 sn_XS2
+ sn_YV1 sn_YO1 sn_XV1 sn_XS1 sn_YV0 sn_YO0 sn_XV0 sn_XS0 sn_MO6 sn_ME6 sn_MO5 sn_ME5 sn_MO4 sn_ME4
+ sn_MO3 sn_ME3 sn_MO2 sn_ME2 sn_MO1 sn_ME1 sn_BS62 sn_BT62 sn_BV62 sn_AV62 sn_AT62 sn_BS61 sn_BT61
+ sn_BV61 sn_AV61 sn_AT61 sn_BS60 sn_BT60 sn_BV60 sn_AV60 sn_AT60 sn_BS52 sn_BT52 sn_BV52 sn_AV52
+ sn_AT52 sn_BS51 sn_BT51 sn_BV51 sn_AV51 sn_AT51 sn_BS50 sn_BT50 sn_BV50 sn_AV50 sn_AT50 sn_BS42
+ sn_BT42 sn_BV42 sn_AV42 sn_AT42 sn_BS41 sn_BT41 sn_BV41 sn_AV41 sn_AT41 sn_BS40 sn_BT40 sn_BV40
+ sn_AV40 sn_AT40 sn_BS32 sn_BT32 sn_BV32 sn_AV32 sn_AT32 sn_BS31 sn_BT31 sn_BV31 sn_AV31 sn_AT31
+ sn_BS30 sn_BT30 sn_BV30 sn_AV30 sn_AT30 sn_BS22 sn_BT22 sn_BV22 sn_AV22 sn_AT22 sn_BS21 sn_BT21
+ sn_BV21 sn_AV21 sn_AT21 sn_BS20 sn_BT20 sn_BV20 sn_AV20 sn_AT20 sn_BS12 sn_BT12 sn_BV12 sn_AV12
+ sn_AT12 sn_BS11 sn_BT11 sn_BV11 sn_AV11 sn_AT11 sn_BS10 sn_BT10 sn_BV10 sn_AV10 sn_AT10 sn_BS02
+ sn_BT02 sn_BV02 sn_AV02 sn_AT02 sn_BS01 sn_BT01 sn_BV01 sn_AV01 sn_AT01 sn_BS00 sn_BT00 sn_BV00
+ sn_AV00 sn_AT00 sn_R13 sn_BP13 sn_W13 sn_R12 sn_BP12 sn_W12 sn_R11 sn_BP11 sn_W11 sn_R10 sn_BP10
+ sn_W10 sn_R03 sn_BP03 sn_W03 sn_R02 sn_BP02 sn_W02 sn_R01 sn_BP01 sn_W01 sn_R00 sn_BP00 sn_W00
+ W00 W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03 W03_N BP03 R03
+ R03_N W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N W13 W13_N BP13
+ R13 R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02 AT10 AV10
+ BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20 BT20 BS20 AT21
+ AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31 BS31
+ AT32 AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42 BT42
+ BS42 AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52 AT60 AV60 BV60
+ BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3 MO3 ME4 MO4 ME5
+ MO5 ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N YV2 YV2_N
+ XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB seqdrv_cells
.ends seqdrv
