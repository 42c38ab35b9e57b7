dabtapfilter step: each tap from a step response (row taps)
* Transistors with the sequencer running, fast mode. Three programmes run one after another in one
* transient (ngspice's reset does not restart the d_cosim logic, so the programme pins change while
* RST_N is low between them):
*   1: 0, 1, 3, 7, 3, 1, 0 / 6      the default programme
*   2: 0, 1, 3, -7, 3, 1, 0 / 6     signed, -7 on tap 3 (DR-9: a negative tap's B-plate parasitic)
*   3: 0, -1, -1, -1, -1, -1, 7 / 3 the whole weight on the last tap, whose sample every read of
*                                   its slot has shared with the bus six times (DR-6)
* In each, the input steps by 0.1 V (VCM - 50 mV to VCM + 50 mV, through 500 ohm) in the middle of R2
* of period 9, when the delay line is full; tap k = (y[n0+k] - y[n0+k-1]) / step against h_k / CF.
.param hs=1
.include $ROOT/src/dabtapfilter.spice
.include $ROOT/benches/fixture.inc
.param astep=0.05
* programme p's period 0 starts at s_p = 4.5 + 644 (p - 1) ticks: 16 periods, then 4 ticks of reset
.param s1={4.5*tck} s2={4.5*tck + 644*tck} s3={4.5*tck + 2*644*tck}
.param tr2={s2 - 4.25*tck} tr3={s3 - 4.25*tck}
.param tc2={tr2 + tck} tc3={tr3 + tck}
.param ts1={s1 + 9*40*tck + 12*tck} ts2={s2 + 9*40*tck + 12*tck} ts3={s3 + 9*40*tck + 12*tck}
.param tstop={s3 + 16*40*tck + 2*tck}
.csparam ts1={ts1}
.csparam ts2={ts2}
.csparam ts3={ts3}
.csparam tstop={tstop}
.csparam tmaxs={tck/8}
VRST rst_src 0 pwl(0 0 {4*tck} 0 {4*tck+1n} {vdd} {tr2} {vdd} {tr2+1n} 0 {tr2+4*tck} 0
+ {tr2+4*tck+1n} {vdd} {tr3} {vdd} {tr3+1n} 0 {tr3+4*tck} 0 {tr3+4*tck+1n} {vdd})
VIN vin_src 0 pwl(0 {vcm-astep} {ts1} {vcm-astep} {ts1+1n} {vcm+astep} {tr2} {vcm+astep}
+ {tr2+1n} {vcm-astep} {ts2} {vcm-astep} {ts2+1n} {vcm+astep} {tr3} {vcm+astep}
+ {tr3+1n} {vcm-astep} {ts3} {vcm-astep} {ts3+1n} {vcm+astep})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} 0.5n 0.5n {0.5*tck-0.5n} {tck})
* programme pins (sign, magnitude bits 2..0; CF bits 3..0) for programmes 1, 2, 3, changed in reset
VC03 c0_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC02 c0_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC01 c0_1 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC00 c0_0 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC13 c1_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC12 c1_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC11 c1_1 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC10 c1_0 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC23 c2_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC22 c2_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC21 c2_1 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} 0)
VC20 c2_0 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC33 c3_3 0 pwl(0 0 {tc2} 0 {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC32 c3_2 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} 0)
VC31 c3_1 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} 0)
VC30 c3_0 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC43 c4_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC42 c4_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC41 c4_1 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} 0)
VC40 c4_0 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC53 c5_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC52 c5_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC51 c5_1 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC50 c5_0 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VC63 c6_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VC62 c6_2 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC61 c6_1 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VC60 c6_0 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
VCF3 cf_3 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} 0)
VCF2 cf_2 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} 0)
VCF1 cf_1 0 pwl(0 {vdd} {tc2} {vdd} {tc2+1n} {vdd} {tc3} {vdd} {tc3+1n} {vdd})
VCF0 cf_0 0 pwl(0 0 {tc2} 0 {tc2+1n} 0 {tc3} 0 {tc3+1n} {vdd})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata step.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta nprog 3"
echo "meta coef_1 0,1,3,7,3,1,0"
echo "meta cf_1 6"
echo "meta tstep_1 $&ts1"
echo "meta step_1 0.1"
echo "meta data_1 step.dat"
echo "meta coef_2 0,1,3,-7,3,1,0"
echo "meta cf_2 6"
echo "meta tstep_2 $&ts2"
echo "meta step_2 0.1"
echo "meta data_2 step.dat"
echo "meta coef_3 0,-1,-1,-1,-1,-1,7"
echo "meta cf_3 3"
echo "meta tstep_3 $&ts3"
echo "meta step_3 0.1"
echo "meta data_3 step.dat"
.endc
.end
