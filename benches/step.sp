dabtapfilter step: each tap from a step response (row taps)
* Transistors with the sequencer running, fast mode. Five programmes run one after another in one
* transient (ngspice's reset does not restart the d_cosim logic, so the programme pins change while
* RST_N is low between them):
*   1: 0, 1, 3, 7, 3, 1, 0 / 6        the default programme
*   2: 0, 1, 3, -7, 3, 1, 0 / 6       signed, -7 on tap 3 (DR-9: a negative tap's B-plate parasitic)
*   3: 0, -1, -1, -1, -1, -1, 7 / 3   the whole weight on the last tap, whose sample every read of
*                                     its slot has shared with the bus six times (DR-6)
*   4: -7, 4, 3, -5, 2, 4, 1 / 6      tap 0 negative (R-6: the direct-sampling path, plate B on VIN),
*                                     at the largest noise gain that the design notes guarantee:
*                                     sum |h| = 26 Cu = 4.33 CF (R-4)
*   5: 7, 0, 0, 0, 0, 0, -7 / 15      tap 0 positive (plate A on VIN), every CF section in the loop
* Each programme steps the input by 0.1 V (through 500 ohm, 1 ns edge) a quarter tick into its period
* n0, up and down in turn (VCM - 50 mV to VCM + 50 mV, then back), so that the next programme starts with
* every slot already at its pre-step level: programme 1 fills the delay line from the start for 10
* periods (n0 = 10: from the start the output repeats itself to within 10 uV only from period 9
* on, thd bench), the others step in period n0 = 2 after their reset. A programme runs until its
* period n0 + 7 has written the new level into the eighth slot (tick 24), then RST_N falls (tick
* 29.75) for 4 ticks. Tap k = (y[n0+k] - y[n0+k-1]) / step against h_k / CF.
* Why the step comes at the start of R1: the source's 500 ohm charges the two write slots that track
* VIN (20 pF) with a time constant of ~15 ns, and their bottom plates' current kicks VCM (4 mV at its
* peak through the reference's 50 ohm); a step in the middle of R2, as this bench had it, left VCM
* 0.56 mV high when the reads of taps 3 and 4 took their reference, about 1 mV on y[n0] of every
* programme (failure note F11). From tick 0.25 the kick has decayed to ~20 uV by the end of R1's reads.
.param hs=1
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim (zero delays), with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.param astep=0.05
* programme p's period 0 starts at s_p (a rising clock edge); programme 1 runs 17 periods and 34
* ticks, programmes 2..4 9 periods and 34 ticks; its reset falls 4.25 ticks before s_p, its pins
* change one tick later
.param s1={4.5*tck}
.param s2={s1 + 714*tck} s3={s2 + 394*tck} s4={s3 + 394*tck} s5={s4 + 394*tck}
.param tr2={s2 - 4.25*tck} tr3={s3 - 4.25*tck} tr4={s4 - 4.25*tck} tr5={s5 - 4.25*tck}
.param tc2={tr2 + tck} tc3={tr3 + tck} tc4={tr4 + tck} tc5={tr5 + tck}
.param ts1={s1 + 10*40*tck + 0.25*tck} ts2={s2 + 2*40*tck + 0.25*tck} ts3={s3 + 2*40*tck + 0.25*tck}
.param ts4={s4 + 2*40*tck + 0.25*tck} ts5={s5 + 2*40*tck + 0.25*tck}
.param tstop={s5 + 9*40*tck + 2*tck}
.csparam ts1={ts1}
.csparam ts2={ts2}
.csparam ts3={ts3}
.csparam ts4={ts4}
.csparam ts5={ts5}
.csparam tstop={tstop}
VRST rst_src 0 pwl(0 0 {4*tck} 0 {4*tck+1n} {vdd}
+ {tr2} {vdd} {tr2+1n} 0 {tr2+4*tck} 0 {tr2+4*tck+1n} {vdd}
+ {tr3} {vdd} {tr3+1n} 0 {tr3+4*tck} 0 {tr3+4*tck+1n} {vdd}
+ {tr4} {vdd} {tr4+1n} 0 {tr4+4*tck} 0 {tr4+4*tck+1n} {vdd}
+ {tr5} {vdd} {tr5+1n} 0 {tr5+4*tck} 0 {tr5+4*tck+1n} {vdd})
VIN vin_src 0 pwl(0 {vcm-astep} {ts1} {vcm-astep} {ts1+1n} {vcm+astep}
+ {ts2} {vcm+astep} {ts2+1n} {vcm-astep} {ts3} {vcm-astep} {ts3+1n} {vcm+astep}
+ {ts4} {vcm+astep} {ts4+1n} {vcm-astep} {ts5} {vcm-astep} {ts5+1n} {vcm+astep})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
* a programme pin: level b_p (0 or 1, times VDD) in programme p, changed 1 ns after tc_p (in reset)
.subckt pin5 out b1=0 b2=0 b3=0 b4=0 b5=0
VP out 0 pwl(0 {b1*vdd} {tc2} {b1*vdd} {tc2+1n} {b2*vdd} {tc3} {b2*vdd} {tc3+1n} {b3*vdd}
+ {tc4} {b3*vdd} {tc4+1n} {b4*vdd} {tc5} {b4*vdd} {tc5+1n} {b5*vdd})
.ends pin5
* the pins of the five programmes: C<k>_3 sign, C<k>_2..0 magnitude, CF_3..0
XC03 c0_3 pin5 b1=0 b2=0 b3=0 b4=1 b5=0
XC02 c0_2 pin5 b1=0 b2=0 b3=0 b4=1 b5=1
XC01 c0_1 pin5 b1=0 b2=0 b3=0 b4=1 b5=1
XC00 c0_0 pin5 b1=0 b2=0 b3=0 b4=1 b5=1
XC13 c1_3 pin5 b1=0 b2=0 b3=1 b4=0 b5=0
XC12 c1_2 pin5 b1=0 b2=0 b3=0 b4=1 b5=0
XC11 c1_1 pin5 b1=0 b2=0 b3=0 b4=0 b5=0
XC10 c1_0 pin5 b1=1 b2=1 b3=1 b4=0 b5=0
XC23 c2_3 pin5 b1=0 b2=0 b3=1 b4=0 b5=0
XC22 c2_2 pin5 b1=0 b2=0 b3=0 b4=0 b5=0
XC21 c2_1 pin5 b1=1 b2=1 b3=0 b4=1 b5=0
XC20 c2_0 pin5 b1=1 b2=1 b3=1 b4=1 b5=0
XC33 c3_3 pin5 b1=0 b2=1 b3=1 b4=1 b5=0
XC32 c3_2 pin5 b1=1 b2=1 b3=0 b4=1 b5=0
XC31 c3_1 pin5 b1=1 b2=1 b3=0 b4=0 b5=0
XC30 c3_0 pin5 b1=1 b2=1 b3=1 b4=1 b5=0
XC43 c4_3 pin5 b1=0 b2=0 b3=1 b4=0 b5=0
XC42 c4_2 pin5 b1=0 b2=0 b3=0 b4=0 b5=0
XC41 c4_1 pin5 b1=1 b2=1 b3=0 b4=1 b5=0
XC40 c4_0 pin5 b1=1 b2=1 b3=1 b4=0 b5=0
XC53 c5_3 pin5 b1=0 b2=0 b3=1 b4=0 b5=0
XC52 c5_2 pin5 b1=0 b2=0 b3=0 b4=1 b5=0
XC51 c5_1 pin5 b1=0 b2=0 b3=0 b4=0 b5=0
XC50 c5_0 pin5 b1=1 b2=1 b3=1 b4=0 b5=0
XC63 c6_3 pin5 b1=0 b2=0 b3=0 b4=0 b5=1
XC62 c6_2 pin5 b1=0 b2=0 b3=1 b4=0 b5=1
XC61 c6_1 pin5 b1=0 b2=0 b3=1 b4=0 b5=1
XC60 c6_0 pin5 b1=0 b2=0 b3=1 b4=1 b5=1
XCF3 cf_3 pin5 b1=0 b2=0 b3=0 b4=0 b5=1
XCF2 cf_2 pin5 b1=1 b2=1 b3=0 b4=1 b5=1
XCF1 cf_1 pin5 b1=1 b2=1 b3=1 b4=1 b5=1
XCF0 cf_0 pin5 b1=0 b2=0 b3=1 b4=0 b5=1
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata step.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta nprog 5"
echo "meta coef_1 0,1,3,7,3,1,0"
echo "meta cf_1 6"
echo "meta tstep_1 $&ts1"
echo "meta step_1 0.1"
echo "meta data_1 step.dat"
echo "meta coef_2 0,1,3,-7,3,1,0"
echo "meta cf_2 6"
echo "meta tstep_2 $&ts2"
echo "meta step_2 -0.1"
echo "meta data_2 step.dat"
echo "meta coef_3 0,-1,-1,-1,-1,-1,7"
echo "meta cf_3 3"
echo "meta tstep_3 $&ts3"
echo "meta step_3 0.1"
echo "meta data_3 step.dat"
echo "meta coef_4 -7,4,3,-5,2,4,1"
echo "meta cf_4 6"
echo "meta tstep_4 $&ts4"
echo "meta step_4 -0.1"
echo "meta data_4 step.dat"
echo "meta coef_5 7,0,0,0,0,0,-7"
echo "meta cf_5 15"
echo "meta tstep_5 $&ts5"
echo "meta step_5 0.1"
echo "meta data_5 step.dat"
.endc
.end
