dabtapfilter thd: distortion of a coherent sine near fs/20 at 0.5 Vpp output (rows thd, thd_stretch)
* Transistors with the sequencer running. One cycle in 20 samples (exactly fs/20) after 10 periods
* of fill; harmonics 2..9 fall on distinct bins (2..9) below fs/2 (bin 10). The fill: from the start
* the samples repeat themselves one cycle later to within 121 uV at period 8, 10 uV at period 9 and
* 2 uV from period 10 (a 48-period run at ss_cold, fast mode), so the record starts at period 10;
* records from periods 10, 18 and 28 gave the same THD (-63.60 dBc) in that run.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim (zero delays), with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: trtol stays at 1 (XSPICE's) here, unlike the other whole-filter decks: with ngspice's
* own 7 the THD at ss_cold read -71.36 against -72.78 dBc (HD2 2.1 dB higher), harmonics near
* 50 uV being the smallest signals that any row measures (the [spice] section of
* signoff/dabtapfilter.toml)
.include $ROOT/benches/prog.inc
.param ain=0.1047
.param tstop={4.5*tck + 30*40*tck + 2*tck}
.csparam tstop={tstop}
VIN vin_src 0 sin({vcm} {ain} {fs*2/40})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata thd.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta nfft 20"
echo "meta cycles 1"
echo "meta skip 10"
.endc
.end
