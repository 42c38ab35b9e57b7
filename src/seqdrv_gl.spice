* seqdrv (gate-level variant): the sequencer as its synthesised netlist, and its switch drivers,
* every transistor at the kit's level.
*
* Same subcircuit name and ports as src/seqdrv.spice (the RTL in d_cosim), so a deck picks one or
* the other by the file it includes: the power bench includes this one, every other bench
* src/seqdrv.spice. The logic is build/logic/sequencer.spice, made by `make logic` from the stock
* flow's final gate-level netlist of rtl/sequencer.sv (flow/run.sh; Yosys, logic/gl2spice.tcl):
* every flop, gate, clock-tree buffer, hold buffer and tie cell the flow placed, as kit subcircuits
* on this block's VDD and VSS. No routing parasitics (the flow's SPEF is not read). CLK, RST_N and
* the programme pins reach the netlist's input cells at their real levels; its 161 outputs sw_n
* (active low) go straight to the drivers (src/seqdrv_cells.spice), sw_n[160] (RFB) first.
* The flops have an asynchronous reset: with RST_N low at the start the operating point is the
* reset state, so no switch closes at time 0 (the d_cosim variant closes all of them for ~1.2 ns).
.include seqdrv_cells.spice
.include ../build/logic/sequencer.spice

* The supply port is VPWR inside this block (the top connects it to VDD by position): ngspice (45)
* replaces a node token named like a .param (vdd) far down a long instance line, which left the
* drivers unpowered without an error when it was called VDD.
.subckt seqdrv CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1
+ C3_0 C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 VPWR VSS W00
+ W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03 W03_N BP03 R03 R03_N
+ W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N W13 W13_N BP13 R13
+ R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02 AT10 AV10 BV10
+ BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20 BT20 BS20 AT21 AV21
+ BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31 BS31 AT32
+ AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42 BT42 BS42
+ AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52 AT60 AV60 BV60 BT60
+ BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3 MO3 ME4 MO4 ME5 MO5
+ ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N YV2 YV2_N XS3
+ XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB

* ---- the sequencer: its synthesised netlist, kit cells at transistor level
XLOGIC CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 sn_RFB sn_SMP
+ sn_LSR sn_LSS sn_YV3 sn_YO3 sn_XV3 sn_XS3 sn_YV2 sn_YO2 sn_XV2 sn_XS2 sn_YV1 sn_YO1 sn_XV1 sn_XS1
+ sn_YV0 sn_YO0 sn_XV0 sn_XS0 sn_MO6 sn_ME6 sn_MO5 sn_ME5 sn_MO4 sn_ME4 sn_MO3 sn_ME3 sn_MO2 sn_ME2
+ sn_MO1 sn_ME1 sn_BS62 sn_BT62 sn_BV62 sn_AV62 sn_AT62 sn_BS61 sn_BT61 sn_BV61 sn_AV61 sn_AT61
+ sn_BS60 sn_BT60 sn_BV60 sn_AV60 sn_AT60 sn_BS52 sn_BT52 sn_BV52 sn_AV52 sn_AT52 sn_BS51 sn_BT51
+ sn_BV51 sn_AV51 sn_AT51 sn_BS50 sn_BT50 sn_BV50 sn_AV50 sn_AT50 sn_BS42 sn_BT42 sn_BV42 sn_AV42
+ sn_AT42 sn_BS41 sn_BT41 sn_BV41 sn_AV41 sn_AT41 sn_BS40 sn_BT40 sn_BV40 sn_AV40 sn_AT40 sn_BS32
+ sn_BT32 sn_BV32 sn_AV32 sn_AT32 sn_BS31 sn_BT31 sn_BV31 sn_AV31 sn_AT31 sn_BS30 sn_BT30 sn_BV30
+ sn_AV30 sn_AT30 sn_BS22 sn_BT22 sn_BV22 sn_AV22 sn_AT22 sn_BS21 sn_BT21 sn_BV21 sn_AV21 sn_AT21
+ sn_BS20 sn_BT20 sn_BV20 sn_AV20 sn_AT20 sn_BS12 sn_BT12 sn_BV12 sn_AV12 sn_AT12 sn_BS11 sn_BT11
+ sn_BV11 sn_AV11 sn_AT11 sn_BS10 sn_BT10 sn_BV10 sn_AV10 sn_AT10 sn_BS02 sn_BT02 sn_BV02 sn_AV02
+ sn_AT02 sn_BS01 sn_BT01 sn_BV01 sn_AV01 sn_AT01 sn_BS00 sn_BT00 sn_BV00 sn_AV00 sn_AT00 sn_R13
+ sn_BP13 sn_W13 sn_R12 sn_BP12 sn_W12 sn_R11 sn_BP11 sn_W11 sn_R10 sn_BP10 sn_W10 sn_R03 sn_BP03
+ sn_W03 sn_R02 sn_BP02 sn_W02 sn_R01 sn_BP01 sn_W01 sn_R00 sn_BP00 sn_W00 VPWR VSS sequencer

* ---- the drivers (src/seqdrv_cells.spice)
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
