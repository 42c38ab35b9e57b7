seq_edges: the sequencer with its kit drivers, every switch gate's edge against the timing table (DR-10)
* seqdrv (the routed netlist in d_cosim, zero delays; kit-cell drivers at transistor level) on a 80 MHz clock
* (fast mode; hs = 0: 10 MHz) for a reset and four periods of the default programme
* C = 0, 1, 3, 7, 3, 1, 0 with CF = 6; then RST_N falls in the summing phase of the fifth period,
* the pins change under reset to C3 = -7 (sign bit set) and CF = 0, and two more periods run.
* Every input comes through 50 ohm with 0.5 ns edges and sees an estimated 10 fF of pin and
* route; every gate carries its switch's gate capacitance (sizes from src/holdbank.spice,
* src/coefarray.spice, src/summer.spice) and an estimated route. The gate waveforms go to
* seq_edges.dat in the run folder; benches/post/seq_edges_post.py finds each edge at vdd/2 and
* checks it against the timing table of the design notes ("Timing").
.include $ROOT/src/seqdrv.spice
.param hs=1
.param tck={hs*12.5n + (1-hs)*100n}
* times in ticks: release at 3.25 (tick 0 of period 0 starts at 4), reset again at 194.75
* (tick 30.75 of period 4), pins change at 196, release at 199.25 (period 0 starts at 200)
.param trel1={3.25*tck} trst2={194.75*tck} tprog={196*tck} trel2={199.25*tck} tstop={282*tck}

vdd vdd 0 {vdd}

* ---- clock and reset: 50 ohm sources, 0.5 ns edges; first rising edge at one tick
vclk clk_s 0 pulse(0 {vdd} {tck-0.25n} 0.5n 0.5n {tck/2-0.5n} {tck})
rclk clk_s CLK 50
cclk CLK 0 10f
vrst rst_s 0 pwl(0 0 {trel1-0.25n} 0 {trel1+0.25n} {vdd} {trst2-0.25n} {vdd} {trst2+0.25n} 0
+ {trel2-0.25n} 0 {trel2+0.25n} {vdd})
rrst rst_s RST_N 50
crst RST_N 0 10f

* ---- static pins: first programme, then (from tprog, under reset) the second
vc0_3 c0_3_s 0 0
rc0_3 c0_3_s C0_3 50
cc0_3 C0_3 0 10f
vc0_2 c0_2_s 0 0
rc0_2 c0_2_s C0_2 50
cc0_2 C0_2 0 10f
vc0_1 c0_1_s 0 0
rc0_1 c0_1_s C0_1 50
cc0_1 C0_1 0 10f
vc0_0 c0_0_s 0 0
rc0_0 c0_0_s C0_0 50
cc0_0 C0_0 0 10f
vc1_3 c1_3_s 0 0
rc1_3 c1_3_s C1_3 50
cc1_3 C1_3 0 10f
vc1_2 c1_2_s 0 0
rc1_2 c1_2_s C1_2 50
cc1_2 C1_2 0 10f
vc1_1 c1_1_s 0 0
rc1_1 c1_1_s C1_1 50
cc1_1 C1_1 0 10f
vc1_0 c1_0_s 0 {vdd}
rc1_0 c1_0_s C1_0 50
cc1_0 C1_0 0 10f
vc2_3 c2_3_s 0 0
rc2_3 c2_3_s C2_3 50
cc2_3 C2_3 0 10f
vc2_2 c2_2_s 0 0
rc2_2 c2_2_s C2_2 50
cc2_2 C2_2 0 10f
vc2_1 c2_1_s 0 {vdd}
rc2_1 c2_1_s C2_1 50
cc2_1 C2_1 0 10f
vc2_0 c2_0_s 0 {vdd}
rc2_0 c2_0_s C2_0 50
cc2_0 C2_0 0 10f
vc3_3 c3_3_s 0 pwl(0 0 {tprog} 0 {tprog+0.5n} {vdd})
rc3_3 c3_3_s C3_3 50
cc3_3 C3_3 0 10f
vc3_2 c3_2_s 0 {vdd}
rc3_2 c3_2_s C3_2 50
cc3_2 C3_2 0 10f
vc3_1 c3_1_s 0 {vdd}
rc3_1 c3_1_s C3_1 50
cc3_1 C3_1 0 10f
vc3_0 c3_0_s 0 {vdd}
rc3_0 c3_0_s C3_0 50
cc3_0 C3_0 0 10f
vc4_3 c4_3_s 0 0
rc4_3 c4_3_s C4_3 50
cc4_3 C4_3 0 10f
vc4_2 c4_2_s 0 0
rc4_2 c4_2_s C4_2 50
cc4_2 C4_2 0 10f
vc4_1 c4_1_s 0 {vdd}
rc4_1 c4_1_s C4_1 50
cc4_1 C4_1 0 10f
vc4_0 c4_0_s 0 {vdd}
rc4_0 c4_0_s C4_0 50
cc4_0 C4_0 0 10f
vc5_3 c5_3_s 0 0
rc5_3 c5_3_s C5_3 50
cc5_3 C5_3 0 10f
vc5_2 c5_2_s 0 0
rc5_2 c5_2_s C5_2 50
cc5_2 C5_2 0 10f
vc5_1 c5_1_s 0 0
rc5_1 c5_1_s C5_1 50
cc5_1 C5_1 0 10f
vc5_0 c5_0_s 0 {vdd}
rc5_0 c5_0_s C5_0 50
cc5_0 C5_0 0 10f
vc6_3 c6_3_s 0 0
rc6_3 c6_3_s C6_3 50
cc6_3 C6_3 0 10f
vc6_2 c6_2_s 0 0
rc6_2 c6_2_s C6_2 50
cc6_2 C6_2 0 10f
vc6_1 c6_1_s 0 0
rc6_1 c6_1_s C6_1 50
cc6_1 C6_1 0 10f
vc6_0 c6_0_s 0 0
rc6_0 c6_0_s C6_0 50
cc6_0 C6_0 0 10f
vcf_3 cf_3_s 0 0
rcf_3 cf_3_s CF_3 50
ccf_3 CF_3 0 10f
vcf_2 cf_2_s 0 pwl(0 {vdd} {tprog} {vdd} {tprog+0.5n} 0)
rcf_2 cf_2_s CF_2 50
ccf_2 CF_2 0 10f
vcf_1 cf_1_s 0 pwl(0 {vdd} {tprog} {vdd} {tprog+0.5n} 0)
rcf_1 cf_1_s CF_1 50
ccf_1 CF_1 0 10f
vcf_0 cf_0_s 0 0
rcf_0 cf_0_s CF_0 50
ccf_0 CF_0 0 10f

* ---- the sequencer and its drivers
XSEQ CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 vdd 0 W00
+ W00_N BP00 R00 R00_N W01 W01_N BP01 R01 R01_N W02 W02_N BP02 R02 R02_N W03 W03_N BP03 R03
+ R03_N W10 W10_N BP10 R10 R10_N W11 W11_N BP11 R11 R11_N W12 W12_N BP12 R12 R12_N W13 W13_N
+ BP13 R13 R13_N AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02 AT10
+ AV10 BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12 AT20 AV20 BV20 BT20 BS20
+ AT21 AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22 AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31
+ BS31 AT32 AV32 BV32 BT32 BS32 AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42
+ BT42 BS42 AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52 AT60 AV60
+ BV60 BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62 ME1 MO1 ME2 MO2 ME3 MO3 ME4
+ MO4 ME5 MO5 ME6 MO6 XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N
+ YV2 YV2_N XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N SMP RFB
+ seqdrv

* ---- gate loads: each switch's gate capacitance and its route (benches/gateloads.inc)
.include $ROOT/benches/gateloads.inc

.save v(vdd) v(clk) v(rst_n) v(W00) v(W00_N) v(BP00) v(R00) v(R00_N) v(W01) v(W01_N) v(BP01) v(R01) v(R01_N)
+ v(W02) v(W02_N) v(BP02) v(R02) v(R02_N) v(W03) v(W03_N) v(BP03) v(R03) v(R03_N) v(W10) v(W10_N)
+ v(BP10) v(R10) v(R10_N) v(W11) v(W11_N) v(BP11) v(R11) v(R11_N) v(W12) v(W12_N) v(BP12) v(R12)
+ v(R12_N) v(W13) v(W13_N) v(BP13) v(R13) v(R13_N) v(AT00) v(AV00) v(BV00) v(BT00) v(BS00) v(AT01)
+ v(AV01) v(BV01) v(BT01) v(BS01) v(AT02) v(AV02) v(BV02) v(BT02) v(BS02) v(AT10) v(AV10) v(BV10)
+ v(BT10) v(BS10) v(AT11) v(AV11) v(BV11) v(BT11) v(BS11) v(AT12) v(AV12) v(BV12) v(BT12) v(BS12)
+ v(AT20) v(AV20) v(BV20) v(BT20) v(BS20) v(AT21) v(AV21) v(BV21) v(BT21) v(BS21) v(AT22) v(AV22)
+ v(BV22) v(BT22) v(BS22) v(AT30) v(AV30) v(BV30) v(BT30) v(BS30) v(AT31) v(AV31) v(BV31) v(BT31)
+ v(BS31) v(AT32) v(AV32) v(BV32) v(BT32) v(BS32) v(AT40) v(AV40) v(BV40) v(BT40) v(BS40) v(AT41)
+ v(AV41) v(BV41) v(BT41) v(BS41) v(AT42) v(AV42) v(BV42) v(BT42) v(BS42) v(AT50) v(AV50) v(BV50)
+ v(BT50) v(BS50) v(AT51) v(AV51) v(BV51) v(BT51) v(BS51) v(AT52) v(AV52) v(BV52) v(BT52) v(BS52)
+ v(AT60) v(AV60) v(BV60) v(BT60) v(BS60) v(AT61) v(AV61) v(BV61) v(BT61) v(BS61) v(AT62) v(AV62)
+ v(BV62) v(BT62) v(BS62) v(ME1) v(MO1) v(ME2) v(MO2) v(ME3) v(MO3) v(ME4) v(MO4) v(ME5)
+ v(MO5) v(ME6) v(MO6) v(XS0) v(XV0) v(YO0) v(YO0_N) v(YV0) v(YV0_N) v(XS1) v(XV1) v(YO1)
+ v(YO1_N) v(YV1) v(YV1_N) v(XS2) v(XV2) v(YO2) v(YO2_N) v(YV2) v(YV2_N) v(XS3) v(XV3) v(YO3)
+ v(YO3_N) v(YV3) v(YV3_N) v(LSS) v(LSS_N) v(LSR) v(LSR_N) v(SMP) v(RFB)

* 20 points a tick between edges; the sources and the bridges set breakpoints at theirs
.tran {tck/20} {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata seq_edges.dat v(vdd) v(clk) v(rst_n) v(W00) v(W00_N) v(BP00) v(R00) v(R00_N) v(W01) v(W01_N) v(BP01) v(R01) v(R01_N) v(W02) v(W02_N) v(BP02) v(R02) v(R02_N) v(W03) v(W03_N) v(BP03) v(R03) v(R03_N) v(W10) v(W10_N) v(BP10) v(R10) v(R10_N) v(W11) v(W11_N) v(BP11) v(R11) v(R11_N) v(W12) v(W12_N) v(BP12) v(R12) v(R12_N) v(W13) v(W13_N) v(BP13) v(R13) v(R13_N) v(AT00) v(AV00) v(BV00) v(BT00) v(BS00) v(AT01) v(AV01) v(BV01) v(BT01) v(BS01) v(AT02) v(AV02) v(BV02) v(BT02) v(BS02) v(AT10) v(AV10) v(BV10) v(BT10) v(BS10) v(AT11) v(AV11) v(BV11) v(BT11) v(BS11) v(AT12) v(AV12) v(BV12) v(BT12) v(BS12) v(AT20) v(AV20) v(BV20) v(BT20) v(BS20) v(AT21) v(AV21) v(BV21) v(BT21) v(BS21) v(AT22) v(AV22) v(BV22) v(BT22) v(BS22) v(AT30) v(AV30) v(BV30) v(BT30) v(BS30) v(AT31) v(AV31) v(BV31) v(BT31) v(BS31) v(AT32) v(AV32) v(BV32) v(BT32) v(BS32) v(AT40) v(AV40) v(BV40) v(BT40) v(BS40) v(AT41) v(AV41) v(BV41) v(BT41) v(BS41) v(AT42) v(AV42) v(BV42) v(BT42) v(BS42) v(AT50) v(AV50) v(BV50) v(BT50) v(BS50) v(AT51) v(AV51) v(BV51) v(BT51) v(BS51) v(AT52) v(AV52) v(BV52) v(BT52) v(BS52) v(AT60) v(AV60) v(BV60) v(BT60) v(BS60) v(AT61) v(AV61) v(BV61) v(BT61) v(BS61) v(AT62) v(AV62) v(BV62) v(BT62) v(BS62) v(ME1) v(MO1) v(ME2) v(MO2) v(ME3) v(MO3) v(ME4) v(MO4) v(ME5) v(MO5) v(ME6) v(MO6) v(XS0) v(XV0) v(YO0) v(YO0_N) v(YV0) v(YV0_N) v(XS1) v(XV1) v(YO1) v(YO1_N) v(YV1) v(YV1_N) v(XS2) v(XV2) v(YO2) v(YO2_N) v(YV2) v(YV2_N) v(XS3) v(XV3) v(YO3) v(YO3_N) v(YV3) v(YV3_N) v(LSS) v(LSS_N) v(LSR) v(LSR_N) v(SMP) v(RFB)
.endc
.end
