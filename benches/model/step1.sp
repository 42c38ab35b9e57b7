* model bench, transistor part: the step response of one programme (included by
* benches/model/model_bench.py after the corner's header, the blocks' netlist and the kit's cells).
* The fixture and tap extraction of the step bench: benches/fixture.inc and benches/prog.inc, the
* routed sequencer netlist in d_cosim with its kit-cell drivers at transistor level. The programme
* comes in as .param cs<k>, cm<k>, cfu (written by the script before this file); fast mode.
* The input steps by 0.1 V (500 ohm, 1 ns edge) from VCM - 50 mV, a quarter tick into period n0
* (set by the script). n0 = 10, as the step bench's first programme: from the start the output
* repeats itself only from period 9 on (at ss_cold, with n0 = 8, y[7] stood 16 mV low: a sample
* written just after reset still carried its start), so y[n0 - 1] is a settled reference. The run
* stops after SMP's fall in period n0 + 6, the last sample that the taps need.
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.param astep=0.05
.param s1={4.5*tck}
.param ts1={s1 + n0*40*tck + 0.25*tck}
.param tstop={s1 + (n0 + 7)*40*tck - 0.25*tck}
.csparam ts1={ts1}
.csparam tstop={tstop}
VIN vin_src 0 pwl(0 {vcm-astep} {ts1} {vcm-astep} {ts1+1n} {vcm+astep})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxs $&tstop
wrdata step.dat v(vout) v(smp)
echo "meta vdd $&vddv"
echo "meta tstep $&ts1"
echo "meta step 0.1"
.endc
.end
