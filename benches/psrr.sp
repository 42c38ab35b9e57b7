dabtapfilter psrr: supply rejection, a sine on VDD with the input at VCM (datasheet, review finding R-8)
* Transistors with the sequencer running, default programme, VIN held at VCM through its 500 ohm.
* VDD carries vrip = 10 mV peak at frip = (kr + rc/20) fs: sampled once a period the ripple folds
* to rc cycles in 20 samples, so the output's part of it is one FFT bin of a 20-sample record,
* as in the thd bench. kr = 0: a ripple inside the band; kr = 32, rc = 1 (64.1 MHz fast): the
* frequency above which the VCM decap's PMOS (50 ohm, 50 pF) lets VCM follow VDD (R-8), folded.
* The record starts at period 8 (the delay line filled; the ripple runs from time 0).
* PSRR = 20 log10(vrip / A_out), A_out the output tone's peak at its folded bin (benches/post/psrr_post.py).
* Step: at most a quarter tick (the fixture's tmaxs), and at most a twentieth of the ripple's period.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim, with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/prog.inc
.param kr=0 rc=1
.param vrip=0.01 frip={(kr + rc/20)*fs}
.param tstop={4.5*tck + 28*40*tck + 2*tck}
.csparam tstop={tstop}
.csparam tmaxr={min(tck/4, 1/(20*frip))}
.csparam vripv={vrip}
.csparam fripv={frip}
.csparam rcv={rc}
VIN vin_src 0 {vcm}
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxr $&tstop
wrdata psrr.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta vrip $&vripv"
echo "meta frip $&fripv"
echo "meta nfft 20"
echo "meta cycles $&rcv"
echo "meta skip 8"
.endc
.end
