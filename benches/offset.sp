dabtapfilter offset: output offset with the input at its common mode (row offset, 30 mismatch samples)
* Transistors with the sequencer running, default programme, fast mode. VIN = VCM through 500 ohm.
* The output is sampled at SMP's fall in periods 7 and 8 (one even, one odd: the buffers' offset
* difference alternates with parity) and averaged, less VOCM.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prog.inc
.param tstop={4.5*tck + 9*40*tck + 2*tck}
.csparam tstop={tstop}
.csparam tmaxs={tck/8}
VIN vin_src 0 {vcm}
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} 0.5n 0.5n {0.5*tck-0.5n} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata offset.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta vocm 0.6"
echo "meta skip 7"
.endc
.end
