* seqdrv_cells: the switch drivers, one kit cell per switch control, at transistor level.
*
* Ports: VDD VSS first (ngspice replaces a node named like a .param, vdd, far down a long line); the
* sequencer's 161 active-low controls, sn_<name> = sw_n[index] (0 closes the switch), as the
* sequencer gives them, sw_n[160] (RFB) first down to sw_n[0] (W00); then the switch gates, as the
* top wires them. An inverter from sw_n gives the active-high gate (NMOS,
* or a TG's NMOS); a TG's PMOS gate is sw_n through a buffer of the same strength, so the pair
* differs by one inverter delay. SMP leaves the block active high from its own inverter. The
* sequencer that feeds them is in seqdrv (RTL in d_cosim, src/seqdrv.spice) or in seqdrv with the
* synthesised netlist at transistor level (src/seqdrv_gl.spice).
*
* Driver sizes (loads: each switch's gate on the sizes in src/, about 1.5 fF/um NMOS and 1.1 fF/um
* PMOS, plus its route, as the seq_edges bench loads them):
*   sg13g2_inv_1: the coefficient array's section switches AT AV BV BT BS (0.5..3.2 um NMOS,
*     4..8 fF; 105 of them), the C_LS switches LSS LSR (5..13 fF) and RFB, the bank buffers'
*     class-AB refresh (two 1 um NMOS gates and their route, ~15 fF): the smallest cell still
*     makes edges far inside the 6.25 ns half tick, at the least power.
*   sg13g2_inv_2: the write TG W (10 um NMOS, 20 fF), the bottom plate BP (4 um), the read TG R,
*     the parity mux ME MO (4 um routed across the array, 20 fF), CF's XS XV (up to 32 um, 52 fF)
*     and YV, and the SMP pin (converter input and route, ~50 fF): these edges set the sampling
*     instants (BP, W), the read windows and the converter's strobe, so they get twice the drive.
*   sg13g2_inv_4 / sg13g2_buf_4: YO, the wide TG that joins CF to the op-amp inside the summing
*     loop (DR-3; 20 + 20 um a unit: 40..250 fF on YO, 32..186 fF on YO_N).
*
* Edges as run (seq_edges at tt, fast mode, with the RTL sequencer): see src/seqdrv.spice.
.subckt seqdrv_cells VDD VSS sn_RFB sn_SMP sn_LSR sn_LSS sn_YV3 sn_YO3 sn_XV3 sn_XS3 sn_YV2 sn_YO2
+ sn_XV2 sn_XS2 sn_YV1 sn_YO1 sn_XV1 sn_XS1 sn_YV0 sn_YO0 sn_XV0 sn_XS0 sn_MO6 sn_ME6 sn_MO5 sn_ME5
+ sn_MO4 sn_ME4 sn_MO3 sn_ME3 sn_MO2 sn_ME2 sn_MO1 sn_ME1 sn_BS62 sn_BT62 sn_BV62 sn_AV62 sn_AT62
+ sn_BS61 sn_BT61 sn_BV61 sn_AV61 sn_AT61 sn_BS60 sn_BT60 sn_BV60 sn_AV60 sn_AT60 sn_BS52 sn_BT52
+ sn_BV52 sn_AV52 sn_AT52 sn_BS51 sn_BT51 sn_BV51 sn_AV51 sn_AT51 sn_BS50 sn_BT50 sn_BV50 sn_AV50
+ sn_AT50 sn_BS42 sn_BT42 sn_BV42 sn_AV42 sn_AT42 sn_BS41 sn_BT41 sn_BV41 sn_AV41 sn_AT41 sn_BS40
+ sn_BT40 sn_BV40 sn_AV40 sn_AT40 sn_BS32 sn_BT32 sn_BV32 sn_AV32 sn_AT32 sn_BS31 sn_BT31 sn_BV31
+ sn_AV31 sn_AT31 sn_BS30 sn_BT30 sn_BV30 sn_AV30 sn_AT30 sn_BS22 sn_BT22 sn_BV22 sn_AV22 sn_AT22
+ sn_BS21 sn_BT21 sn_BV21 sn_AV21 sn_AT21 sn_BS20 sn_BT20 sn_BV20 sn_AV20 sn_AT20 sn_BS12 sn_BT12
+ sn_BV12 sn_AV12 sn_AT12 sn_BS11 sn_BT11 sn_BV11 sn_AV11 sn_AT11 sn_BS10 sn_BT10 sn_BV10 sn_AV10
+ sn_AT10 sn_BS02 sn_BT02 sn_BV02 sn_AV02 sn_AT02 sn_BS01 sn_BT01 sn_BV01 sn_AV01 sn_AT01 sn_BS00
+ sn_BT00 sn_BV00 sn_AV00 sn_AT00 sn_R13 sn_BP13 sn_W13 sn_R12 sn_BP12 sn_W12 sn_R11 sn_BP11 sn_W11
+ sn_R10 sn_BP10 sn_W10 sn_R03 sn_BP03 sn_W03 sn_R02 sn_BP02 sn_W02 sn_R01 sn_BP01 sn_W01 sn_R00
+ sn_BP00 sn_W00 W00 W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03
+ W03_N BP03 R03 R03_N W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N
+ W13 W13_N BP13 R13 R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02
+ BS02 AT10 AV10 BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20
+ BT20 BS20 AT21 AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31
+ BV31 BT31 BS31 AT32 AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42
+ AV42 BV42 BT42 BS42 AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52
+ AT60 AV60 BV60 BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3
+ MO3 ME4 MO4 ME5 MO5 ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2
+ YO2_N YV2 YV2_N XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB
XW00 W00 sn_W00 VDD VSS sg13g2_inv_2
XW00_N W00_N sn_W00 VDD VSS sg13g2_buf_2
XBP00 BP00 sn_BP00 VDD VSS sg13g2_inv_2
XR00 R00 sn_R00 VDD VSS sg13g2_inv_2
XR00_N R00_N sn_R00 VDD VSS sg13g2_buf_2
XW01 W01 sn_W01 VDD VSS sg13g2_inv_2
XW01_N W01_N sn_W01 VDD VSS sg13g2_buf_2
XBP01 BP01 sn_BP01 VDD VSS sg13g2_inv_2
XR01 R01 sn_R01 VDD VSS sg13g2_inv_2
XR01_N R01_N sn_R01 VDD VSS sg13g2_buf_2
XW02 W02 sn_W02 VDD VSS sg13g2_inv_2
XW02_N W02_N sn_W02 VDD VSS sg13g2_buf_2
XBP02 BP02 sn_BP02 VDD VSS sg13g2_inv_2
XR02 R02 sn_R02 VDD VSS sg13g2_inv_2
XR02_N R02_N sn_R02 VDD VSS sg13g2_buf_2
XW03 W03 sn_W03 VDD VSS sg13g2_inv_2
XW03_N W03_N sn_W03 VDD VSS sg13g2_buf_2
XBP03 BP03 sn_BP03 VDD VSS sg13g2_inv_2
XR03 R03 sn_R03 VDD VSS sg13g2_inv_2
XR03_N R03_N sn_R03 VDD VSS sg13g2_buf_2
XW10 W10 sn_W10 VDD VSS sg13g2_inv_2
XW10_N W10_N sn_W10 VDD VSS sg13g2_buf_2
XBP10 BP10 sn_BP10 VDD VSS sg13g2_inv_2
XR10 R10 sn_R10 VDD VSS sg13g2_inv_2
XR10_N R10_N sn_R10 VDD VSS sg13g2_buf_2
XW11 W11 sn_W11 VDD VSS sg13g2_inv_2
XW11_N W11_N sn_W11 VDD VSS sg13g2_buf_2
XBP11 BP11 sn_BP11 VDD VSS sg13g2_inv_2
XR11 R11 sn_R11 VDD VSS sg13g2_inv_2
XR11_N R11_N sn_R11 VDD VSS sg13g2_buf_2
XW12 W12 sn_W12 VDD VSS sg13g2_inv_2
XW12_N W12_N sn_W12 VDD VSS sg13g2_buf_2
XBP12 BP12 sn_BP12 VDD VSS sg13g2_inv_2
XR12 R12 sn_R12 VDD VSS sg13g2_inv_2
XR12_N R12_N sn_R12 VDD VSS sg13g2_buf_2
XW13 W13 sn_W13 VDD VSS sg13g2_inv_2
XW13_N W13_N sn_W13 VDD VSS sg13g2_buf_2
XBP13 BP13 sn_BP13 VDD VSS sg13g2_inv_2
XR13 R13 sn_R13 VDD VSS sg13g2_inv_2
XR13_N R13_N sn_R13 VDD VSS sg13g2_buf_2
* tap sections: AT AV BV BT BS of tap k, section i
XAT00 AT00 sn_AT00 VDD VSS sg13g2_inv_1
XAV00 AV00 sn_AV00 VDD VSS sg13g2_inv_1
XBV00 BV00 sn_BV00 VDD VSS sg13g2_inv_1
XBT00 BT00 sn_BT00 VDD VSS sg13g2_inv_1
XBS00 BS00 sn_BS00 VDD VSS sg13g2_inv_1
XAT01 AT01 sn_AT01 VDD VSS sg13g2_inv_1
XAV01 AV01 sn_AV01 VDD VSS sg13g2_inv_1
XBV01 BV01 sn_BV01 VDD VSS sg13g2_inv_1
XBT01 BT01 sn_BT01 VDD VSS sg13g2_inv_1
XBS01 BS01 sn_BS01 VDD VSS sg13g2_inv_1
XAT02 AT02 sn_AT02 VDD VSS sg13g2_inv_1
XAV02 AV02 sn_AV02 VDD VSS sg13g2_inv_1
XBV02 BV02 sn_BV02 VDD VSS sg13g2_inv_1
XBT02 BT02 sn_BT02 VDD VSS sg13g2_inv_1
XBS02 BS02 sn_BS02 VDD VSS sg13g2_inv_1
XAT10 AT10 sn_AT10 VDD VSS sg13g2_inv_1
XAV10 AV10 sn_AV10 VDD VSS sg13g2_inv_1
XBV10 BV10 sn_BV10 VDD VSS sg13g2_inv_1
XBT10 BT10 sn_BT10 VDD VSS sg13g2_inv_1
XBS10 BS10 sn_BS10 VDD VSS sg13g2_inv_1
XAT11 AT11 sn_AT11 VDD VSS sg13g2_inv_1
XAV11 AV11 sn_AV11 VDD VSS sg13g2_inv_1
XBV11 BV11 sn_BV11 VDD VSS sg13g2_inv_1
XBT11 BT11 sn_BT11 VDD VSS sg13g2_inv_1
XBS11 BS11 sn_BS11 VDD VSS sg13g2_inv_1
XAT12 AT12 sn_AT12 VDD VSS sg13g2_inv_1
XAV12 AV12 sn_AV12 VDD VSS sg13g2_inv_1
XBV12 BV12 sn_BV12 VDD VSS sg13g2_inv_1
XBT12 BT12 sn_BT12 VDD VSS sg13g2_inv_1
XBS12 BS12 sn_BS12 VDD VSS sg13g2_inv_1
XAT20 AT20 sn_AT20 VDD VSS sg13g2_inv_1
XAV20 AV20 sn_AV20 VDD VSS sg13g2_inv_1
XBV20 BV20 sn_BV20 VDD VSS sg13g2_inv_1
XBT20 BT20 sn_BT20 VDD VSS sg13g2_inv_1
XBS20 BS20 sn_BS20 VDD VSS sg13g2_inv_1
XAT21 AT21 sn_AT21 VDD VSS sg13g2_inv_1
XAV21 AV21 sn_AV21 VDD VSS sg13g2_inv_1
XBV21 BV21 sn_BV21 VDD VSS sg13g2_inv_1
XBT21 BT21 sn_BT21 VDD VSS sg13g2_inv_1
XBS21 BS21 sn_BS21 VDD VSS sg13g2_inv_1
XAT22 AT22 sn_AT22 VDD VSS sg13g2_inv_1
XAV22 AV22 sn_AV22 VDD VSS sg13g2_inv_1
XBV22 BV22 sn_BV22 VDD VSS sg13g2_inv_1
XBT22 BT22 sn_BT22 VDD VSS sg13g2_inv_1
XBS22 BS22 sn_BS22 VDD VSS sg13g2_inv_1
XAT30 AT30 sn_AT30 VDD VSS sg13g2_inv_1
XAV30 AV30 sn_AV30 VDD VSS sg13g2_inv_1
XBV30 BV30 sn_BV30 VDD VSS sg13g2_inv_1
XBT30 BT30 sn_BT30 VDD VSS sg13g2_inv_1
XBS30 BS30 sn_BS30 VDD VSS sg13g2_inv_1
XAT31 AT31 sn_AT31 VDD VSS sg13g2_inv_1
XAV31 AV31 sn_AV31 VDD VSS sg13g2_inv_1
XBV31 BV31 sn_BV31 VDD VSS sg13g2_inv_1
XBT31 BT31 sn_BT31 VDD VSS sg13g2_inv_1
XBS31 BS31 sn_BS31 VDD VSS sg13g2_inv_1
XAT32 AT32 sn_AT32 VDD VSS sg13g2_inv_1
XAV32 AV32 sn_AV32 VDD VSS sg13g2_inv_1
XBV32 BV32 sn_BV32 VDD VSS sg13g2_inv_1
XBT32 BT32 sn_BT32 VDD VSS sg13g2_inv_1
XBS32 BS32 sn_BS32 VDD VSS sg13g2_inv_1
XAT40 AT40 sn_AT40 VDD VSS sg13g2_inv_1
XAV40 AV40 sn_AV40 VDD VSS sg13g2_inv_1
XBV40 BV40 sn_BV40 VDD VSS sg13g2_inv_1
XBT40 BT40 sn_BT40 VDD VSS sg13g2_inv_1
XBS40 BS40 sn_BS40 VDD VSS sg13g2_inv_1
XAT41 AT41 sn_AT41 VDD VSS sg13g2_inv_1
XAV41 AV41 sn_AV41 VDD VSS sg13g2_inv_1
XBV41 BV41 sn_BV41 VDD VSS sg13g2_inv_1
XBT41 BT41 sn_BT41 VDD VSS sg13g2_inv_1
XBS41 BS41 sn_BS41 VDD VSS sg13g2_inv_1
XAT42 AT42 sn_AT42 VDD VSS sg13g2_inv_1
XAV42 AV42 sn_AV42 VDD VSS sg13g2_inv_1
XBV42 BV42 sn_BV42 VDD VSS sg13g2_inv_1
XBT42 BT42 sn_BT42 VDD VSS sg13g2_inv_1
XBS42 BS42 sn_BS42 VDD VSS sg13g2_inv_1
XAT50 AT50 sn_AT50 VDD VSS sg13g2_inv_1
XAV50 AV50 sn_AV50 VDD VSS sg13g2_inv_1
XBV50 BV50 sn_BV50 VDD VSS sg13g2_inv_1
XBT50 BT50 sn_BT50 VDD VSS sg13g2_inv_1
XBS50 BS50 sn_BS50 VDD VSS sg13g2_inv_1
XAT51 AT51 sn_AT51 VDD VSS sg13g2_inv_1
XAV51 AV51 sn_AV51 VDD VSS sg13g2_inv_1
XBV51 BV51 sn_BV51 VDD VSS sg13g2_inv_1
XBT51 BT51 sn_BT51 VDD VSS sg13g2_inv_1
XBS51 BS51 sn_BS51 VDD VSS sg13g2_inv_1
XAT52 AT52 sn_AT52 VDD VSS sg13g2_inv_1
XAV52 AV52 sn_AV52 VDD VSS sg13g2_inv_1
XBV52 BV52 sn_BV52 VDD VSS sg13g2_inv_1
XBT52 BT52 sn_BT52 VDD VSS sg13g2_inv_1
XBS52 BS52 sn_BS52 VDD VSS sg13g2_inv_1
XAT60 AT60 sn_AT60 VDD VSS sg13g2_inv_1
XAV60 AV60 sn_AV60 VDD VSS sg13g2_inv_1
XBV60 BV60 sn_BV60 VDD VSS sg13g2_inv_1
XBT60 BT60 sn_BT60 VDD VSS sg13g2_inv_1
XBS60 BS60 sn_BS60 VDD VSS sg13g2_inv_1
XAT61 AT61 sn_AT61 VDD VSS sg13g2_inv_1
XAV61 AV61 sn_AV61 VDD VSS sg13g2_inv_1
XBV61 BV61 sn_BV61 VDD VSS sg13g2_inv_1
XBT61 BT61 sn_BT61 VDD VSS sg13g2_inv_1
XBS61 BS61 sn_BS61 VDD VSS sg13g2_inv_1
XAT62 AT62 sn_AT62 VDD VSS sg13g2_inv_1
XAV62 AV62 sn_AV62 VDD VSS sg13g2_inv_1
XBV62 BV62 sn_BV62 VDD VSS sg13g2_inv_1
XBT62 BT62 sn_BT62 VDD VSS sg13g2_inv_1
XBS62 BS62 sn_BS62 VDD VSS sg13g2_inv_1
* parity mux of taps 1..6
XME1 ME1 sn_ME1 VDD VSS sg13g2_inv_2
XMO1 MO1 sn_MO1 VDD VSS sg13g2_inv_2
XME2 ME2 sn_ME2 VDD VSS sg13g2_inv_2
XMO2 MO2 sn_MO2 VDD VSS sg13g2_inv_2
XME3 ME3 sn_ME3 VDD VSS sg13g2_inv_2
XMO3 MO3 sn_MO3 VDD VSS sg13g2_inv_2
XME4 ME4 sn_ME4 VDD VSS sg13g2_inv_2
XMO4 MO4 sn_MO4 VDD VSS sg13g2_inv_2
XME5 ME5 sn_ME5 VDD VSS sg13g2_inv_2
XMO5 MO5 sn_MO5 VDD VSS sg13g2_inv_2
XME6 ME6 sn_ME6 VDD VSS sg13g2_inv_2
XMO6 MO6 sn_MO6 VDD VSS sg13g2_inv_2
* feedback sections: XS XV YO (TG) YV (TG) of section j
XXS0 XS0 sn_XS0 VDD VSS sg13g2_inv_2
XXV0 XV0 sn_XV0 VDD VSS sg13g2_inv_2
XYO0 YO0 sn_YO0 VDD VSS sg13g2_inv_4
XYO0_N YO0_N sn_YO0 VDD VSS sg13g2_buf_4
XYV0 YV0 sn_YV0 VDD VSS sg13g2_inv_2
XYV0_N YV0_N sn_YV0 VDD VSS sg13g2_buf_2
XXS1 XS1 sn_XS1 VDD VSS sg13g2_inv_2
XXV1 XV1 sn_XV1 VDD VSS sg13g2_inv_2
XYO1 YO1 sn_YO1 VDD VSS sg13g2_inv_4
XYO1_N YO1_N sn_YO1 VDD VSS sg13g2_buf_4
XYV1 YV1 sn_YV1 VDD VSS sg13g2_inv_2
XYV1_N YV1_N sn_YV1 VDD VSS sg13g2_buf_2
XXS2 XS2 sn_XS2 VDD VSS sg13g2_inv_2
XXV2 XV2 sn_XV2 VDD VSS sg13g2_inv_2
XYO2 YO2 sn_YO2 VDD VSS sg13g2_inv_4
XYO2_N YO2_N sn_YO2 VDD VSS sg13g2_buf_4
XYV2 YV2 sn_YV2 VDD VSS sg13g2_inv_2
XYV2_N YV2_N sn_YV2 VDD VSS sg13g2_buf_2
XXS3 XS3 sn_XS3 VDD VSS sg13g2_inv_2
XXV3 XV3 sn_XV3 VDD VSS sg13g2_inv_2
XYO3 YO3 sn_YO3 VDD VSS sg13g2_inv_4
XYO3_N YO3_N sn_YO3 VDD VSS sg13g2_buf_4
XYV3 YV3 sn_YV3 VDD VSS sg13g2_inv_2
XYV3_N YV3_N sn_YV3 VDD VSS sg13g2_buf_2
* C_LS precharge (TG) and loop (TG)
XLSS LSS sn_LSS VDD VSS sg13g2_inv_1
XLSS_N LSS_N sn_LSS VDD VSS sg13g2_buf_1
XLSR LSR sn_LSR VDD VSS sg13g2_inv_1
XLSR_N LSR_N sn_LSR VDD VSS sg13g2_buf_1
* SMP: active high at the pin
XSMP SMP sn_SMP VDD VSS sg13g2_inv_2
* the bank buffers' class-AB refresh (NMOS switches in both followers)
XRFB RFB sn_RFB VDD VSS sg13g2_inv_1
.ends seqdrv_cells
