* Bench fixture shared by the whole-filter decks: the filter, its supplies and references through
* real source impedances, the bias current, reset, the programme pins and the converter's load.
* A deck that includes it sets .param hs, drives node vin_src (the input source before its 500
* ohm) and node clk_src (the clock source), and drives reset (rst_src, before 1 kOhm) and the programme pins c<k>_<b>, cf_<b>: with
* benches/prog.inc (static, from .param cs<k> sign, cm<k> magnitude, cfu) or its own sources.
*
* Clock: CLK = 40 fs: 80 MHz fast (12.5 ns tick), 10 MHz slow (100 ns tick), edges of tedge (1 ns,
* 8 % of the fast tick) through 50 ohm. Simulation step: at most tmaxs (a quarter tick) between
* events. Both set the run's cost more than anything else: each clock edge is a breakpoint after which
* ngspice restarts from a step of a tenth of the edge, some ten time points a half tick whether
* anything switches or not. Scratch runs against 0.5 ns edges and tck/8: the thd deck at ss_cold
* (fast mode, 20 samples from period 10) moved from -64.22 to -64.00 dBc (at reltol = 1e-4 the old
* settings' samples were unchanged: the same THD to 0.01 dB over periods 8..27); the power deck at
* tt, run with xtrtol = 7 in both, went from 10014 to 8594 time points with power.p_mw at 1.41574
* and 1.41578 mW.
* Linear solver: KLU. Against ngspice's default (Sparse 1.3) it left every printed figure of the
* scratch runs unchanged to the digits printed (the CI decks of commit fa96570: thd at ss_cold
* -72.7771 dBc both, settle at ss_hot fast 178.282 ns both, the last point of a two-period cut of an
* offset sample at tt to 1 nV) and took 16..19 % less time. (.noise is not run through this
* fixture: KLU breaks it.)
.option klu
.param tck={12.5n + (1-hs)*87.5n}
.param tedge=1n
.csparam tmaxs={tck/4}
.param fs={1/(40*tck)}
.param vcm=0.25 vocm=0.6
.csparam tck={tck}
.csparam fs={fs}
.csparam vddv={vdd}

* VDD: the supply, ideal at the pin (the specification's supply range is the corner's vdd). A
* sine of vrip volts at frip rides on it for the supply-rejection bench (benches/psrr.sp); every
* other deck leaves vrip = 0, and the source's value is then exactly vdd.
.param vrip=0 frip=1meg
VDD vdd 0 dc {vdd} sin({vdd} {vrip} {frip})
* VCM and VOCM through 50 ohm (DR-11): the on-chip decaps take the kickback of each phase
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
VVOCM vocm_src 0 {vocm}
RVOCM vocm_src vocm 50
* bias current into IBIAS, from a source with 1 MOhm beside it (a bench current mirror's output)
IBIAS vdd ibias 10u
RIBIAS ibias 0 1meg
* input through 500 ohm; the deck drives vin_src
RVIN vin_src vin 500
* clock through 50 ohm; the deck drives clk_src with 0.5 ns edges
RCLK clk_src clk 50
RRST rst_src rst_n 1k
VHS hs_src 0 {hs*vdd}
RHS hs_src hs 1k

XDUT vdd 0 vin vcm vocm vout ibias hs clk rst_n
+ c0_3 c0_2 c0_1 c0_0 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0
+ c4_3 c4_2 c4_1 c4_0 c5_3 c5_2 c5_1 c5_0 c6_3 c6_2 c6_1 c6_0 cf_3 cf_2 cf_1 cf_0 smp
+ dabtapfilter

* the converter: a 2 pF sampling capacitor and 50 fF of wire on VOUT; SMP into a kit gate
CSAR vout 0 2p
CWIRE vout 0 50f
XSMPL smp_b smp vdd 0 sg13g2_inv_1
