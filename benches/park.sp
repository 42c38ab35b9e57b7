dabtapfilter park: VOUT in a long reset and with CF = 0 (review finding R-5)
* Transistors with the sequencer running, slow mode (the run is 100 us: 25 periods of 4 us). One
* transient holds both parking states: RST_N low for the first 50 us (every switch idle: the summer's
* loop is C_LS with its DC path, LSR on), with the clock stopped for its first 25 us and running for
* the next 25, then released with CF = 0 for 50 us (12 periods: no tap and no CF section joins, LSR
* stays on). The coefficients are the default programme and the input sits at
* VCM + 0.1 V, so a tap that joined would show. In both states the summing node's leakage (largest at
* ff_hot) would ramp VOUT to a rail at I_leak / C_LS without the DC path on C_LS's plates.
* Figures, for each state s (reset: [1 us, 50 us]; cf0: [50 us, 100 us], the release included):
*   vout_min_s, vout_max_s   VOUT's least and largest value (V)
*   drift_s_mv_us            (mean over the state's last 10 us - mean over an earlier 10 us) / the
*                            time between their middles, in mV/us: reset 10..20 us against 40..50 us
*                            (the first microseconds are the bench's start from its operating
*                            point), cf0 55..65 us against 90..100 us (the release's step left out)
*   smp_max_s                SMP's largest value (V): low in reset, pulsing once the sequencer runs
.param hs=0
.include $ROOT/src/dabtapfilter.spice
* the sequencer: the routed netlist in d_cosim (zero delays), with its kit-cell drivers
.include $ROOT/src/seqdrv.spice
.include $ROOT/benches/fixture.inc
* time steps: ngspice's own trtol (7), which XSPICE lowers to 1 when d_cosim is in the deck; see
* the [spice] section of signoff/dabtapfilter.toml for the scratch runs that compared the two
.option xtrtol=7
.param tclk=25.02u trel=50u tstop=100u
.csparam tstop={tstop}
.csparam tmaxp={tck/2}
* reset through 1 kOhm (fixture), released at 50 us with a 1 ns edge
VRST rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
VIN vin_src 0 {vcm+0.1}
* the clock: held low for the first 25 us of the reset, running from 25 us on (pulse train gated)
VCLKP clkp 0 pulse(0 {vdd} {0.5*tck} {tedge} {tedge} {0.5*tck-tedge} {tck})
VGATE gate 0 pwl(0 0 {tclk} 0 {tclk+0.1n} 1)
BCLK clk_src 0 V = v(clkp) * v(gate)
* programme pins: C0..C6 = 0, 1, 3, 7, 3, 1, 0 (all positive), CF = 0
VC03 c0_3 0 0
VC02 c0_2 0 0
VC01 c0_1 0 0
VC00 c0_0 0 0
VC13 c1_3 0 0
VC12 c1_2 0 0
VC11 c1_1 0 0
VC10 c1_0 0 {vdd}
VC23 c2_3 0 0
VC22 c2_2 0 0
VC21 c2_1 0 {vdd}
VC20 c2_0 0 {vdd}
VC33 c3_3 0 0
VC32 c3_2 0 {vdd}
VC31 c3_1 0 {vdd}
VC30 c3_0 0 {vdd}
VC43 c4_3 0 0
VC42 c4_2 0 0
VC41 c4_1 0 {vdd}
VC40 c4_0 0 {vdd}
VC53 c5_3 0 0
VC52 c5_2 0 0
VC51 c5_1 0 0
VC50 c5_0 0 {vdd}
VC63 c6_3 0 0
VC62 c6_2 0 0
VC61 c6_1 0 0
VC60 c6_0 0 0
VCF3 cf_3 0 0
VCF2 cf_2 0 0
VCF1 cf_1 0 0
VCF0 cf_0 0 0
.control
set num_threads=1
save v(vout) v(smp)
tran $&tmaxp $&tstop
meas tran vout_min_reset min v(vout) from=1u to=50u
meas tran vout_max_reset max v(vout) from=1u to=50u
meas tran vout_min_cf0 min v(vout) from=50u to=100u
meas tran vout_max_cf0 max v(vout) from=50u to=100u
meas tran r_a avg v(vout) from=10u to=20u
meas tran r_b avg v(vout) from=40u to=50u
meas tran c_a avg v(vout) from=55u to=65u
meas tran c_b avg v(vout) from=90u to=100u
meas tran smp_max_reset max v(smp) from=1u to=50u
meas tran smp_max_cf0 max v(smp) from=50u to=100u
let drift_reset_mv_us = (r_b - r_a) / 30 * 1000
let drift_cf0_mv_us = (c_b - c_a) / 35 * 1000
echo "drift_reset_mv_us = $&drift_reset_mv_us"
echo "drift_cf0_mv_us = $&drift_cf0_mv_us"
.endc
.end
