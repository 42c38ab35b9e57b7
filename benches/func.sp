dabtapfilter func: the whole filter filtering a two-tone sine (rows function_tt, function)
* Transistors with the sequencer running in d_cosim. Input: VCM + 50 mV at fs/20 + 50 mV at
* 0.385 fs, through 500 ohm. The output is sampled at SMP's falling edge; the post script fits
* both tones' amplitudes and compares them with the ideal FIR of the default programme.
.param hs=1
* default programme: 0, 1, 3, 7, 3, 1, 0 units, CF = 6 units
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim (zero delays), with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.include $ROOT/benches/prog.inc
.param f1={fs/20} f2={0.385*fs} a1=0.05 a2=0.05
.csparam f1={f1}
.csparam f2={f2}
* 28 periods: 8 while the delay line fills (y[6] is the first with seven real samples), 20
* measured (one whole cycle of the fs/20 tone)
.param tstop={4.5*tck + 28*40*tck + 2*tck}
.csparam tstop={tstop}
VIN1 vin_a 0 sin({vcm} {a1} {f1})
VIN2 vin_src vin_a sin(0 {a2} {f2})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata func.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta fs $&fs"
echo "meta coef 0,1,3,7,3,1,0"
echo "meta cf 6"
echo "meta tones $&f1,$&f2"
echo "meta amps 0.05,0.05"
echo "meta skip 8"
.endc
.end
