dabtapfilter power: average supply power with a sine running, the sequencer at transistor level (rows power_fast, power_slow)
* Every device of the IP at transistor level, the sequencer's logic too: the deck includes the
* gate-level variant of seqdrv (src/seqdrv_gl.spice) in place of the RTL one in d_cosim, so that
* VDD's current holds every flop, gate and clock-tree buffer as well as the drivers and the analog
* blocks. The logic is build/logic/sequencer.spice (make logic): the stock flow's final gate-level
* netlist of rtl/sequencer.sv (flow/run.sh), read by Yosys against the kit's cells and written as one
* subcircuit of kit cells on the block's VDD and VSS (logic/gl2spice.tcl); no routing parasitics.
* Default programme, a 0.1 V sine at fs/20 through 500 ohm. Power is VDD's current times VDD,
* averaged over periods 4 to 7 (whole periods). The bias current IBIAS (10 uA) is drawn from VDD
* too. The references' own power is printed apart.
* The logic's share is the power_logic bench's figure (benches/power_logic.sp: the same sequencer and
* drivers alone, on a bench supply of their own); the IP has one supply pin, and a sense element in
* its supply net would be an element the IP does not have. Cost: not known yet; the logic alone ran
* about 20 s a tick in a scratch run (design notes, the sequencer at transistor level; failure note
* F27).
.param hs=1
.param cs0=0 cm0=0 cs1=0 cm1=1 cs2=0 cm2=3 cs3=0 cm3=7 cs4=0 cm4=3 cs5=0 cm5=1 cs6=0 cm6=0 cfu=6
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the flow's gate-level netlist at transistor level, with the kit-cell drivers
.include $ROOT/src/seqdrv_gl.spice
.include $ROOT/benches/fixture.inc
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
