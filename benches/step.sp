dabtapfilter step: each tap from a step response (row taps)
* Transistors with the sequencer running. The input steps by 0.1 V (VCM - 50 mV to VCM + 50 mV,
* through 500 ohm) in the middle of R2 of period 12, when the delay line is full; tap k is
* (y[n0+k] - y[n0+k-1]) / step, against h_k / CF. Three programmes, one run each:
*   1: 0, 1, 3, 7, 3, 1, 0 / 6   the default programme
*   2: 0, 1, 3, -7, 3, 1, 0 / 6  signed, -7 on tap 3 (DR-9: a negative tap's B-plate parasitic)
*   3: 0, -1, -1, -1, -1, -1, 7 / 3  the weight on the last tap, which every slot read loses to (DR-6)
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
.include $ROOT/benches/fixture.inc
.param astep=0.05
* period n starts at 4.5 ticks + 40 n ticks (the first rising edge after reset starts period 0)
.param tst={4.5*tck + 12*40*tck + 12*tck}
.param tstop={4.5*tck + 20*40*tck}
.csparam tst={tst}
.csparam tstop={tstop}
.csparam tmaxs={tck/8}
VIN vin_src 0 pwl(0 {vcm-astep} {tst} {vcm-astep} {tst+1n} {vcm+astep})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} 0.5n 0.5n {0.5*tck-0.5n} {tck})
.control
set num_threads=1
save v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta nprog 3"
tran $&tmaxs $&tstop
wrdata step_1.dat v(vout) v(smp)
echo "meta coef_1 0,1,3,7,3,1,0"
echo "meta cf_1 6"
echo "meta tstep_1 $&tst"
echo "meta step_1 0.1"
alterparam cs3=1
reset
tran $&tmaxs $&tstop
wrdata step_2.dat v(vout) v(smp)
echo "meta coef_2 0,1,3,-7,3,1,0"
echo "meta cf_2 6"
echo "meta tstep_2 $&tst"
echo "meta step_2 0.1"
alterparam cs3=0
alterparam cs1=1
alterparam cm1=1
alterparam cs2=1
alterparam cm2=1
alterparam cs3=1
alterparam cm3=1
alterparam cs4=1
alterparam cm4=1
alterparam cs5=1
alterparam cm5=1
alterparam cm6=7
alterparam cfu=3
reset
tran $&tmaxs $&tstop
wrdata step_3.dat v(vout) v(smp)
echo "meta coef_3 0,-1,-1,-1,-1,-1,7"
echo "meta cf_3 3"
echo "meta tstep_3 $&tst"
echo "meta step_3 0.1"
.endc
.end
