* Estimated switch-gate loads on the drivers' outputs (seqdrv_cells), node names as the top and
* seqdrv name the gates; to ground (node 0). Included by the seq_edges bench at its top level and by
* the power bench inside its copy of the sequencer and drivers.
* Each switch's gate at 1.5 fF/um (NMOS) and 1.1 fF/um (PMOS), the effective
* gate charge over a 1.2 V swing at tt (L = 0.13 um), on the sizes in src/, plus its route
* hold banks: W NMOS 10 um (PMOS 1 um), BP 4 um, R 2 um (0.5 um); 3..5 fF route
cl_W00 W00 0 20f
cl_W00_n W00_N 0 4f
cl_BP00 BP00 0 10f
cl_R00 R00 0 7f
cl_R00_n R00_N 0 4f
cl_W01 W01 0 20f
cl_W01_n W01_N 0 4f
cl_BP01 BP01 0 10f
cl_R01 R01 0 7f
cl_R01_n R01_N 0 4f
cl_W02 W02 0 20f
cl_W02_n W02_N 0 4f
cl_BP02 BP02 0 10f
cl_R02 R02 0 7f
cl_R02_n R02_N 0 4f
cl_W03 W03 0 20f
cl_W03_n W03_N 0 4f
cl_BP03 BP03 0 10f
cl_R03 R03 0 7f
cl_R03_n R03_N 0 4f
cl_W10 W10 0 20f
cl_W10_n W10_N 0 4f
cl_BP10 BP10 0 10f
cl_R10 R10 0 7f
cl_R10_n R10_N 0 4f
cl_W11 W11 0 20f
cl_W11_n W11_N 0 4f
cl_BP11 BP11 0 10f
cl_R11 R11 0 7f
cl_R11_n R11_N 0 4f
cl_W12 W12 0 20f
cl_W12_n W12_N 0 4f
cl_BP12 BP12 0 10f
cl_R12 R12 0 7f
cl_R12_n R12_N 0 4f
cl_W13 W13 0 20f
cl_W13_n W13_N 0 4f
cl_BP13 BP13 0 10f
cl_R13 R13 0 7f
cl_R13_n R13_N 0 4f
* tap sections: AT AV 0.8 um a unit, BT BS 0.5 um a unit, BV 0.5 um; 3 fF route
cl_AT00 AT00 0 4f
cl_AV00 AV00 0 4f
cl_BV00 BV00 0 4f
cl_BT00 BT00 0 4f
cl_BS00 BS00 0 4f
cl_AT01 AT01 0 5f
cl_AV01 AV01 0 5f
cl_BV01 BV01 0 4f
cl_BT01 BT01 0 4f
cl_BS01 BS01 0 4f
cl_AT02 AT02 0 8f
cl_AV02 AV02 0 8f
cl_BV02 BV02 0 4f
cl_BT02 BT02 0 6f
cl_BS02 BS02 0 6f
cl_AT10 AT10 0 4f
cl_AV10 AV10 0 4f
cl_BV10 BV10 0 4f
cl_BT10 BT10 0 4f
cl_BS10 BS10 0 4f
cl_AT11 AT11 0 5f
cl_AV11 AV11 0 5f
cl_BV11 BV11 0 4f
cl_BT11 BT11 0 4f
cl_BS11 BS11 0 4f
cl_AT12 AT12 0 8f
cl_AV12 AV12 0 8f
cl_BV12 BV12 0 4f
cl_BT12 BT12 0 6f
cl_BS12 BS12 0 6f
cl_AT20 AT20 0 4f
cl_AV20 AV20 0 4f
cl_BV20 BV20 0 4f
cl_BT20 BT20 0 4f
cl_BS20 BS20 0 4f
cl_AT21 AT21 0 5f
cl_AV21 AV21 0 5f
cl_BV21 BV21 0 4f
cl_BT21 BT21 0 4f
cl_BS21 BS21 0 4f
cl_AT22 AT22 0 8f
cl_AV22 AV22 0 8f
cl_BV22 BV22 0 4f
cl_BT22 BT22 0 6f
cl_BS22 BS22 0 6f
cl_AT30 AT30 0 4f
cl_AV30 AV30 0 4f
cl_BV30 BV30 0 4f
cl_BT30 BT30 0 4f
cl_BS30 BS30 0 4f
cl_AT31 AT31 0 5f
cl_AV31 AV31 0 5f
cl_BV31 BV31 0 4f
cl_BT31 BT31 0 4f
cl_BS31 BS31 0 4f
cl_AT32 AT32 0 8f
cl_AV32 AV32 0 8f
cl_BV32 BV32 0 4f
cl_BT32 BT32 0 6f
cl_BS32 BS32 0 6f
cl_AT40 AT40 0 4f
cl_AV40 AV40 0 4f
cl_BV40 BV40 0 4f
cl_BT40 BT40 0 4f
cl_BS40 BS40 0 4f
cl_AT41 AT41 0 5f
cl_AV41 AV41 0 5f
cl_BV41 BV41 0 4f
cl_BT41 BT41 0 4f
cl_BS41 BS41 0 4f
cl_AT42 AT42 0 8f
cl_AV42 AV42 0 8f
cl_BV42 BV42 0 4f
cl_BT42 BT42 0 6f
cl_BS42 BS42 0 6f
cl_AT50 AT50 0 4f
cl_AV50 AV50 0 4f
cl_BV50 BV50 0 4f
cl_BT50 BT50 0 4f
cl_BS50 BS50 0 4f
cl_AT51 AT51 0 5f
cl_AV51 AV51 0 5f
cl_BV51 BV51 0 4f
cl_BT51 BT51 0 4f
cl_BS51 BS51 0 4f
cl_AT52 AT52 0 8f
cl_AV52 AV52 0 8f
cl_BV52 BV52 0 4f
cl_BT52 BT52 0 6f
cl_BS52 BS52 0 6f
cl_AT60 AT60 0 4f
cl_AV60 AV60 0 4f
cl_BV60 BV60 0 4f
cl_BT60 BT60 0 4f
cl_BS60 BS60 0 4f
cl_AT61 AT61 0 5f
cl_AV61 AV61 0 5f
cl_BV61 BV61 0 4f
cl_BT61 BT61 0 4f
cl_BS61 BS61 0 4f
cl_AT62 AT62 0 8f
cl_AV62 AV62 0 8f
cl_BV62 BV62 0 4f
cl_BT62 BT62 0 6f
cl_BS62 BS62 0 6f
* parity mux: 4 um, routed across the array (14 fF)
cl_ME1 ME1 0 20f
cl_MO1 MO1 0 20f
cl_ME2 ME2 0 20f
cl_MO2 MO2 0 20f
cl_ME3 ME3 0 20f
cl_MO3 MO3 0 20f
cl_ME4 ME4 0 20f
cl_MO4 MO4 0 20f
cl_ME5 ME5 0 20f
cl_MO5 MO5 0 20f
cl_ME6 ME6 0 20f
cl_MO6 MO6 0 20f
* CF section j: XS 4 um, XV 1 um, YO 20 + 20 um, YV 2 + 2 um, all times 2^j; 3..10 fF route
cl_XS0 XS0 0 10f
cl_XV0 XV0 0 4f
cl_YO0 YO0 0 40f
cl_YO0_n YO0_N 0 32f
cl_YV0 YV0 0 6f
cl_YV0_n YV0_N 0 5f
cl_XS1 XS1 0 16f
cl_XV1 XV1 0 6f
cl_YO1 YO1 0 70f
cl_YO1_n YO1_N 0 54f
cl_YV1 YV1 0 9f
cl_YV1_n YV1_N 0 7f
cl_XS2 XS2 0 28f
cl_XV2 XV2 0 9f
cl_YO2 YO2 0 130f
cl_YO2_n YO2_N 0 98f
cl_YV2 YV2 0 15f
cl_YV2_n YV2_N 0 12f
cl_XS3 XS3 0 52f
cl_XV3 XV3 0 15f
cl_YO3 YO3 0 250f
cl_YO3_n YO3_N 0 186f
cl_YV3 YV3 0 27f
cl_YV3_n YV3_N 0 21f
* C_LS: LSS 2 + 2 um TG and 2 um NMOS, LSR 4 + 4 um TG and 2 um NMOS
cl_LSS LSS 0 10f
cl_LSS_n LSS_N 0 5f
cl_LSR LSR 0 13f
cl_LSR_n LSR_N 0 7f
* SMP: the converter's strobe input and its route
cl_SMP SMP 0 50f
* RFB: the refresh switches of both bank buffers (1 um NMOS each) and their route to both
cl_RFB RFB 0 15f
