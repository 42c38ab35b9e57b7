dabtapfilter power_logic: the sequencer's own power, its gate-level netlist at transistor level loaded by the switch drivers
* The logic's share of the IP's power (design review R-2: logic <= 0.15 mW at tt fast). The IP has one
* supply pin for analog, drivers and logic, and nothing in it tells the logic's current apart; a
* sense element in its supply net would be an element the IP does not have. So this bench runs the
* sequencer alone, as the power bench runs it inside the IP: seqdrv's gate-level variant
* (src/seqdrv_gl.spice), i.e. build/logic/sequencer.spice (make logic: the stock flow's final
* gate-level netlist of rtl/sequencer.sv read by Yosys against the kit's cells, logic/gl2spice.tcl;
* every flop, gate, clock-tree buffer, hold buffer and tie cell at transistor level; no routing
* parasitics) with the IP's kit-cell drivers, whose outputs carry the estimated switch-gate loads of
* the seq_edges bench (benches/gateloads.inc), all on one bench supply VDDL at vdd. p_seq_mw is that
* supply's power: the logic and its drivers (the drivers' own share in the IP is about 0.005 mW at tt
* fast, design notes, power per block). Clock, reset and programme as in the power bench
* (benches/prog.inc: default programme; CLK = 40 fs through 50 ohm with 1 ns edges; RST_N through
* 1 kOhm, released at 4 ticks); mode from hs. CLK and RST_N carry 10 fF each of estimated pin and
* route. The logic has no analog state to settle: it repeats from period 0 but for its slot
* pointers, so the average is taken over periods 1 and 2, one of each parity, whole periods from a
* rising edge.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/seqdrv_gl.spice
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
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
RCLK clk_src clk 50
RRST rst_src rst_n 1k
CPCLK clk 0 10f
CPRST rst_n 0 10f

* ---- the sequencer and its drivers (seqdrv, gate-level variant) on VDDL
XSEQ CLK RST_N C0_3 C0_2 C0_1 C0_0 C1_3 C1_2 C1_1 C1_0 C2_3 C2_2 C2_1 C2_0 C3_3 C3_2 C3_1 C3_0
+ C4_3 C4_2 C4_1 C4_0 C5_3 C5_2 C5_1 C5_0 C6_3 C6_2 C6_1 C6_0 CF_3 CF_2 CF_1 CF_0 vddl 0 W00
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

* ---- the drivers' loads: each switch's gate and its route, estimated
.include $ROOT/benches/gateloads.inc

.control
set num_threads=1
save i(VDDL)
tran $&tmaxs $&tstop
meas tran ivddl avg i(VDDL) from=$&ta to=$&tb
let p_seq_mw = -ivddl * $&vddv * 1000
echo "p_seq_mw = $&p_seq_mw"
.endc
.end
