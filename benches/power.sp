dabtapfilter power: average supply power with a sine running (rows power_fast, power_slow)
* The analog blocks and the kit-cell drivers at transistor level, with the sequencer's routed
* netlist in d_cosim (src/seqdrv.spice); the logic itself draws nothing in d_cosim, so its own power
* is not in this figure. The flow's estimate for it is 0.132 mW at tt, fast mode (make seq-power:
* OpenSTA on the routed netlist, typical Liberty, activity from a simulation of the netlist with its
* delays). The transistor-level route, the netlist as kit cells (make logic, src/seqdrv_gl.spice,
* benches/power_logic.sp), runs about 26 s of one core a tick and has no complete run yet (failure
* note F32); it stands in signoff/pending.
* Default programme, a 0.1 V sine at fs/20 through 500 ohm. Power is VDD's current times VDD,
* averaged over periods 4 to 7 (whole periods). The bias current IBIAS (10 uA) is drawn from VDD
* too. The references' own power is printed apart.
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim, with the kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.include $ROOT/benches/prog.inc
.param tstop={4.5*tck + 8*40*tck}
.csparam tstop={tstop}
.csparam ta={4.5*tck + 4*40*tck}
.csparam tb={4.5*tck + 8*40*tck}
VIN vin_src 0 sin({vcm} 0.1 {fs/20})
VCLK clk_src 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})

.control
set num_threads=1
save v(vout) i(VDD) i(VVCM) i(VVOCM)
tran $&tmaxs $&tstop
meas tran ivdd avg i(VDD) from=$&ta to=$&tb
meas tran ivcm avg i(VVCM) from=$&ta to=$&tb
meas tran ivocm avg i(VVOCM) from=$&ta to=$&tb
let p_mw = -ivdd * $&vddv * 1000
let pref_uw = -(ivcm * 0.25 + ivocm * 0.6) * 1e6
echo "p_mw = $&p_mw"
echo "pref_uw = $&pref_uw"
.endc
.end
