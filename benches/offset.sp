dabtapfilter offset: output offset with the input at its common mode (row offset, 30 mismatch samples)
* Transistors with the sequencer running, default programme, fast mode. VIN = VCM through 500 ohm.
* The output is sampled at SMP's fall in periods 5 and 6, one odd and one even: the two bank buffers'
* offsets weigh differently in the two parities (review finding R-3), so the post script prints
* each parity's offset less VOCM, the larger in magnitude (row offset) and half their difference,
* the amplitude of the tone at fs/2 that the alternation makes (row fs2_pattern).
* Periods 5 and 6: from the start the samples settle to within 10 uV of their final value by period 5
* (nominal run at tt: -8.74, -8.98, -8.53, -7.08, -6.44, -6.225, -6.226, -6.221, -6.216 mV in periods
* 0..8), so periods 7 and 8 added nothing but two periods of each of the 30 samples.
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
.param tstop={4.5*tck + 7*40*tck + 2*tck}
.csparam tstop={tstop}
VIN vin_src 0 {vcm}
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata offset.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta vocm 0.6"
echo "meta skip 5"
.endc
.end
