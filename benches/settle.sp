dabtapfilter settle: settling of a full-scale output in the summing phase (rows settle_fast, settle_slow)
* Transistors with the sequencer running, default programme. The input sits at VCM + 0.1 V (output
* VOCM + 0.25 V, full scale) and, from R2 of period 11, at VCM - 0.1 V (VOCM - 0.25 V). In periods 10
* and 19 the clock stops in the summing phase for 80 ticks (five summing phases), so the output
* reaches its true final value there; the post script times each step from SMP's rise (the start
* of S) until it stays within 0.5 mV of that final value. VCM's deviation at the end of a normal
* summing phase (DR-11, the taps' kickback into the reference) is printed too.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prog.inc
* period n starts at 4.5 + 40 n ticks, and 80 ticks later once the first hold is over (the input's
* step and the second hold count from the clock, not from time); the clock is held low from just
* before tick 30 of a hold period
.param tp0={4.5*tck}
.param tp1={tp0 + 80*tck}
.param th1={tp0 + 10*40*tck + 30*tck - 0.25*tck}
.param th2={tp1 + 19*40*tck + 30*tck - 0.25*tck}
.param thold={80*tck}
.param tsw={tp1 + 11*40*tck + 12*tck}
.param tstop={tp1 + 21*40*tck + 80*tck}
.csparam tstop={tstop}
.csparam tmaxs={tck/8}
.csparam wa1={tp0 + 10*40*tck + 20*tck}
.csparam wb1={tp0 + 10*40*tck + 42*tck + 80*tck}
.csparam wa2={tp1 + 19*40*tck + 20*tck}
.csparam wb2={tp1 + 19*40*tck + 42*tck + 80*tck}
.csparam tvcm={tp0 + 9*40*tck + 39.25*tck}
.csparam tfit={24*tck}
.csparam tclosed={15.5*tck}
VIN vin_src 0 pwl(0 {vcm+0.1} {tsw} {vcm+0.1} {tsw+1n} {vcm-0.1})
* the bench's clock generator: a pulse train, gated low during the two holds
VCLKP clkp 0 pulse(0 {vdd} {0.5*tck} 0.5n 0.5n {0.5*tck-0.5n} {tck})
VGATE gate 0 pwl(0 1 {th1} 1 {th1+0.1n} 0 {th1+thold} 0 {th1+thold+0.1n} 1
+ {th2} 1 {th2+0.1n} 0 {th2+thold} 0 {th2+thold+0.1n} 1)
BCLK clk_src 0 V = v(clkp) * v(gate)
.control
set num_threads=1
save v(vout) v(smp) v(vcm)
tran $&tmaxs $&tstop
wrdata settle.dat v(vout) v(smp)
meas tran vcm_end find v(vcm) at=$&tvcm
let vcm_dev_mv = (vcm_end - 0.25) * 1000
echo "vcm_dev_mv = $&vcm_dev_mv"
echo "meta vdd $&vddv"
echo "meta holds $&wa1:$&wb1,$&wa2:$&wb2"
echo "meta tol 0.5e-3"
echo "meta tfit $&tfit"
echo "meta tclosed $&tclosed"
.endc
.end
