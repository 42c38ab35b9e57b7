dabtapfilter settle: settling of a full-scale output in the summing phase (rows settle_fast, settle_slow)
* Transistors with the sequencer running, default programme. The input sits at VCM + 0.1 V (output
* VOCM + 0.25 V, full scale) and, from R2 of period 5, at VCM - 0.1 V (VOCM - 0.25 V). Period 5 is the
* first whose taps 1..5 all hold samples taken after reset (x[0..4]), period 10 the first whose taps
* all hold x[5..9]. In those two periods the clock stops in the summing phase for 32 ticks (the phase
* lasts three normal summing phases); the post script fits the output's settled trajectory over the
* held phase from 24 ticks after SMP's rise (a straight line: the summing node's leakage makes it
* drift) and times each step from SMP's rise (the start of S) until it stays within 0.5 mV of that
* line; it prints the drift as figures of its own. VCM's deviation at the end of a normal summing phase
* (DR-11, the taps' kickback into the reference) is printed too.
* Length: 11 periods and two holds of 32 ticks. A former version filled 10 periods before each hold
* and held 80 ticks; both gave the same settling figures (the design failure notes, F10).
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim (zero delays), with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.include $ROOT/benches/prog.inc
* period n starts at 4.5 + 40 n ticks, and 32 ticks later once the first hold is over (the second
* hold counts from the clock, not from time); the clock is held low from just before tick 30 of a
* hold period
.param thold={32*tck}
.param tp0={4.5*tck}
.param tp1={tp0 + thold}
.param th1={tp0 + 5*40*tck + 30*tck - 0.25*tck}
.param th2={tp1 + 10*40*tck + 30*tck - 0.25*tck}
.param tsw={tp0 + 5*40*tck + 12*tck}
.param tstop={tp1 + 10*40*tck + 40*tck + thold + 8*tck}
.csparam tstop={tstop}
.csparam wa1={tp0 + 5*40*tck + 20*tck}
.csparam wb1={tp0 + 5*40*tck + 42*tck + thold}
.csparam wa2={tp1 + 10*40*tck + 20*tck}
.csparam wb2={tp1 + 10*40*tck + 42*tck + thold}
.csparam tvcm={tp0 + 4*40*tck + 39.25*tck}
* the fit starts 24 ticks after SMP's rise (the step has settled long before: 8.5 ticks at most seen);
* one normal closed time is SMP's rise to its fall, 15.5 ticks
.csparam tfit={24*tck}
.csparam tclosed={15.5*tck}
VIN vin_src 0 pwl(0 {vcm+0.1} {tsw} {vcm+0.1} {tsw+1n} {vcm-0.1})
* the bench's clock generator: a pulse train, gated low during the two holds
VCLKP clkp 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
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
