dabtapfilter thd: distortion of a coherent sine near fs/20 at 0.5 Vpp output (rows thd, thd_stretch)
* Transistors with the sequencer running. Two cycles in 40 samples (exactly fs/20) after 8
* periods of fill; harmonics 2..9 fall on distinct bins below fs/2. Input 0.1047 V amplitude through
* 500 ohm: |H(fs/20)| = 2.387 for the default programme, so the output is 0.5 Vpp.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prog.inc
.param ain=0.1047
.param tstop={4.5*tck + 48*40*tck + 2*tck}
.csparam tstop={tstop}
.csparam tmaxs={tck/8}
VIN vin_src 0 sin({vcm} {ain} {fs*2/40})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} 0.5n 0.5n {0.5*tck-0.5n} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata thd.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta nfft 40"
echo "meta cycles 2"
echo "meta skip 8"
.endc
.end
