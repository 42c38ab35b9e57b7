* dabtapfilter: seven-tap programmable switched-capacitor FIR filter, top level.
*
* Even-odd delay line: VIN is written once, by bottom-plate sampling, into a slot of the bank of
* the sample's parity (XHE even, XHO odd); each bank is read in place through its own follower
* (XBUFE, XBUFO) into the tap sections of the coefficient array; the summer adds the tap charges
* into CF in the summing phase. The sequencer and its kit-cell drivers are in seqdrv, which the deck
* includes with this file: src/seqdrv.spice (the RTL in d_cosim, every bench but power) or
* src/seqdrv_gl.spice (the synthesised netlist at transistor level, the power bench).
*
* Ports: see "Cells and ports" in the design notes and the architecture's port table. C<k>_3 is tap k's sign
* (1 = negative), C<k>_2..0 its magnitude in Cu; CF_3..0 the feedback capacitor in Cu.
.subckt dabtapfilter VDD VSS VIN VCM VOCM VOUT IBIAS HS CLK RST_N
+ C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 SMP

* ---- sequencer and switch drivers (seqdrv: the deck includes one of its two variants)
XSEQ CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 VDD VSS
+ W00 W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03 W03_N BP03 R03
+ R03_N W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N W13 W13_N BP13
+ R13 R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02 AT10 AV10
+ BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20 BT20 BS20 AT21
+ AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31 BS31
+ AT32 AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42 BT42
+ BS42 AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52 AT60 AV60 BV60
+ BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3 MO3 ME4 MO4 ME5
+ MO5 ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N YV2 YV2_N
+ XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB
+ seqdrv

* ---- bias: HS is a static pin; the mirror's switches take it and its complement from kit cells
XHSB HSB HS VDD VSS sg13g2_buf_1
XHSN HS_N HS VDD VSS sg13g2_inv_1
XBIAS IBIAS HSB HS_N VBP VDD VSS bias

* ---- even and odd hold banks
XHE VIN VCM BUSE VDD VSS W00 W01 W02 W03 W00_N W01_N W02_N W03_N BP00 BP01 BP02 BP03
+ R00 R01 R02 R03 R00_N R01_N R02_N R03_N holdbank
XHO VIN VCM BUSO VDD VSS W10 W11 W12 W13 W10_N W11_N W12_N W13_N BP10 BP11 BP12 BP13
+ R10 R11 R12 R13 R10_N R11_N R12_N R13_N holdbank

* ---- bank buffers: unity-gain followers, each bank read through its own; their class-AB gates
* are refreshed by RFB while they idle in S
XBUFE BUSE BE BE VBP VDD VSS RFB HS_N opamp
XBUFO BUSO BO BO VBP VDD VSS RFB HS_N opamp

* ---- coefficient array (taps, sign switches, parity mux, CF capacitors)
XARR VIN BE BO VCM SUMN X0 X1 X2 X3 Y0 Y1 Y2 Y3 VSS
+ AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02
+ AT10 AV10 BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12
+ AT20 AV20 BV20 BT20 BS20 AT21 AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22
+ AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31 BS31 AT32 AV32 BV32 BT32 BS32
+ AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42 BT42 BS42
+ AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52
+ AT60 AV60 BV60 BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62
+ ME1 MO1 ME2 MO2 ME3 MO3 ME4 MO4 ME5 MO5 ME6 MO6 coefarray

* ---- summer: op-amp, CF switches, C_LS parking
XSUM SUMN VOUT VCM VOCM VBP VDD VSS X0 X1 X2 X3 Y0 Y1 Y2 Y3
+ XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N YV2 YV2_N
+ XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N LSR summer

* ---- reference decaps (DR-11: >= 50 pF each on chip). VCM at 0.25 V: PMOS, gate on VCM and
* channel on VDD (0.95 V of inversion); VOCM at 0.6 V: NMOS, channel on VSS. Fingers of 20 um x 10 um
* (10 um long: the channel's RC stays below 1 ns); 22 of them on VCM give 51.3..54.8 pF, 23 on VOCM
* 51.6..55.9 pF over the four corners (small-signal at 1 MHz, scratch run; 20 fingers gave 46..49 pF).
XMDCM VDD VCM VDD VDD sg13_lv_pmos w=20u l=10u m=22 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMDCO VSS VOCM VSS VSS sg13_lv_nmos w=20u l=10u m=23 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* ---- estimated wiring (not extracted)
* bank buses: ~15 fF of route, 12 fF of it over a guard strip driven by the buffer output (DR-6)
CBUSEG BUSE BE 12f
CBUSOG BUSO BO 12f
CBUSE BUSE VSS 3f
CBUSO BUSO VSS 3f
* buffer outputs to the six taps' mux switches
CBE BE VSS 60f
CBO BO VSS 60f
* VIN to eight write TGs and tap 0's sections
CVIN VIN VSS 100f
* VBP to the three op-amps
CVBP VBP VSS 50f
.ends dabtapfilter
