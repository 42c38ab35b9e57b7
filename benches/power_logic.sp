dabtapfilter power_logic: the sequencer's own power, its routed netlist at transistor level loaded by the switch drivers
* The logic's share of the IP's power (design review R-2: logic <= 0.15 mW at tt fast). The IP has one
* supply pin for analog, drivers and logic, and nothing in it tells the logic's current apart; a
* sense element in its supply net would be an element the IP does not have. So this bench runs the
* sequencer and its drivers alone, each on a bench supply of its own: the logic on VDDL, the kit-cell
* drivers (src/seqdrv_cells.spice) on VDDD, both at vdd, as src/seqdrv_gl.spice joins them inside
* the IP. The logic is build/logic/sequencer.spice (make logic: the stock flow's final gate-level
* netlist of rtl/sequencer.sv read by Yosys against the kit's cells, logic/gl2spice.tcl; every flop,
* gate, clock-tree buffer, hold buffer and tie cell at transistor level), with each net's route
* capacitance from the flow's extraction (6_final.spef, logic/spef_caps.py; 2.36 pF in all, lumped
* to VGND; without it the run stopped on a time step too small, failure note F32). The drivers'
* outputs carry the estimated switch-gate loads of the seq_edges bench (benches/gateloads.inc).
* p_logic_mw is VDDL's power, the logic alone (the figure R-2 bounds); p_drv_mw is VDDD's, the
* drivers, which the power bench already counts. Clock, reset and programme as in the power bench
* (benches/prog.inc: default programme; CLK = 40 fs through 50 ohm with 1 ns edges; RST_N through
* 1 kOhm, released at 4 ticks); mode from hs. CLK and RST_N carry 10 fF each of estimated pin and
* route beyond the logic's own. The logic has no analog state to settle: it repeats from period 0
* but for its slot pointers, so the average is taken over periods 1 and 2, one of each parity,
* whole periods from a rising edge. KLU: about a fifth less time than the default solver on this
* deck (4 min 17 s against 3 min 32 s for the first 120 ns at tt); the bench has no .noise.
* Integration: trapezoidal, over the configuration's gear, and a charge tolerance of 1e-18 C
* (ngspice's default 1e-14). With the defaults, gear or trap, runs stopped on a time step too small
* just after a clock edge (106 ns to 1.35 us, by run), blamed on a node that a saved run showed
* static at the time (a flop's inner stack node at 0 V): not a stiff node but a step that no longer
* converged anywhere. Three kit cells do the same (one sg13g2_lgcp_1, one sg13g2_dfrbpq_1 and an
* inverter toggling it, scratch deck: stopped at 1.21 us with gear, 1.11 us with reltol = 1e-4); the
* same three cells ran their 2 us with trap and chgtol = 1e-18, and with reltol = 1e-5 (twice the
* time). Route capacitance and a node shunt did not stop it (failure note F32).
* rshunt: 1e-10 S from every node to ground, for the inner nodes of the cells' transistor stacks,
* which float whenever both their transistors are off (at most 1.2 V x 1e-10 S on each of about
* 3000 nodes: under 0.4 uW, 0.3 % of the logic's figure).
* Cost: about 26 s of one core a tick, 55 minutes a run: a records bench (make records-logic).
.option klu
.option rshunt=1e10
.option method=trap chgtol=1e-18
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/seqdrv_cells.spice
.include $ROOT/build/logic/sequencer.spice
.param tck={hs*12.5n + (1-hs)*100n}
.param tedge=1n
.csparam tmaxs={tck/4}
.csparam vddv={vdd}
.include $ROOT/benches/prog.inc
.param tstop={4.5*tck + 3*40*tck}
.csparam tstop={tstop}
.csparam ta={4.5*tck + 1*40*tck}
.csparam tb={4.5*tck + 3*40*tck}

VDDL vddl 0 {vdd}
VDDD vddd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
RCLK clk_src clk 50
RRST rst_src rst_n 1k
CPCLK clk 0 10f
CPRST rst_n 0 10f

* ---- the sequencer (routed netlist, kit cells) on VDDL; its 161 outputs sw_n, active low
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
+ sn_W03 sn_R02 sn_BP02 sn_W02 sn_R01 sn_BP01 sn_W01 sn_R00 sn_BP00 sn_W00 vddl 0 sequencer


* ---- the drivers (src/seqdrv_cells.spice) on VDDD
XDRV vddd 0 sn_RFB sn_SMP sn_LSR sn_LSS sn_YV3 sn_YO3 sn_XV3 sn_XS3 sn_YV2 sn_YO2 sn_XV2 sn_XS2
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


* ---- the drivers' loads: each switch's gate and its route, estimated
.include $ROOT/benches/gateloads.inc

.control
set num_threads=1
save i(VDDL) i(VDDD)
tran $&tmaxs $&tstop
meas tran ivddl avg i(VDDL) from=$&ta to=$&tb
meas tran ivddd avg i(VDDD) from=$&ta to=$&tb
let p_logic_mw = -ivddl * $&vddv * 1000
let p_drv_mw = -ivddd * $&vddv * 1000
echo "p_logic_mw = $&p_logic_mw"
echo "p_drv_mw = $&p_drv_mw"
.endc
.end
