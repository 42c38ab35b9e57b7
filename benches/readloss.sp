dabtapfilter readloss: charge a hold slot loses to its bank's bus at each read (review findings DR-6, R-1)
* One hold bank with its follower (the buffer sizing of the opamp cell, biased by the bias cell from
* 10 uA) driving the coefficient array's real taps 2, 4 and 6 (the coefarray cell itself: mux ME,
* the 1, 2 and 4 Cu sections with their AT, AV and BV switches, 7 Cu a tap, positive), the bus
* wiring guarded by the buffer output as in the top. Slot 0 samples VCM + 0.1 V, slot 1 VCM - 0.1 V.
* Then four periods of the filter's read timing (design notes, "Timing"): R1, R2, R3 of 8 ticks
* into taps 2, 4 and 6, then S (16 ticks, the follower idle, its bus floating); the slots take turns,
* slot 1, 0, 1 in the first period and 0, 1, 0 in the next, so each of slot 0's six reads follows a
* read of slot 1 (across S for R1), and every read is a 0.2 V step for the follower.
* Gates as the sequencer drives them, for a read window [s, e): the slot's read TG, the mux ME and
* AT on [s + 1/2, e); AV (plate A to VCM) off [s, e + 1/2); BV (plate B to VCM) off from e - 1/2
* to 1/2 tick after the period. A tap's sample is its charge when BV opens.
* A read shares the slot with the bus, which still holds the other slot's value: the slot loses
* C_bus / (C_H + C_bus) of the difference, and more if the follower has not settled when the read
* ends (the charge on its input pair is not returned).
* Figures: loss_pct, the fraction of the difference (slot - bus at the end of the read before, the
* value the bus held) that the slot loses
* in a read, worst of slot 0's six reads, each paired with the read of slot 1 after it (the
* difference of the two slots' losses over the difference of their differences to the bus, so that
* the charge that every read leaves on its slot alike, the read TG's injection, cancels), in %;
* bus_ff, the bus capacitance that it implies on 10 pF; inj_mv, that common part (the mean of a
* pair's losses, worst pair), mV a read; settle_pct, the follower's unfinished part of the 0.2 V
* step at the tap's sample, in % of the step (worst of the six pairs of reads (slot 0, then slot 1), half the difference of their
* errors, so the offset cancels); res_mv, the tap's sample less the slot at slot 0's last read
* (offset included), mV.
.param hs=1
.param tck={12.5n + (1-hs)*87.5n}
* the read sequence starts at t0 (tick 0 of its first period); the slots are written before it, and
* one period of warm-up reads of slot 1 (from t0 - 40 ticks) brings the follower and its bus into the
* state they have in the filter
.param t0={88*tck} tw={48*tck}
.csparam tck={tck}
.csparam t0={t0}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
VVCM vcm_src 0 0.25
RVCM vcm_src vcm 50
* VIN: 0.35 V while slot 0 tracks, 0.15 V while slot 1 tracks (through 500 ohm)
VIN vin_src 0 pwl(0 0.35 {16.5*tck} 0.35 {16.5*tck+1n} 0.15)
RVIN vin_src vin 500
IBIAS vdd ibias 10u
VHS hs 0 {hs*vdd}
XHSN hs_n hs vdd 0 sg13g2_inv_1
XBIAS ibias hs hs_n vbp vdd 0 bias
* gate commands, active low into kit inverters (as the sequencer drives them); edges 0.5 ns
* writes: slot 0 samples at tick 15.5 (BP opens), W opens at 16, BP closes at 16.5; slot 1 at 31.5, 32
VW0 wn0 0 pwl(0 0 {16*tck} 0 {16*tck+0.5n} {vdd})
VB0 bn0 0 pwl(0 0 {15.5*tck} 0 {15.5*tck+0.5n} {vdd} {16.5*tck} {vdd} {16.5*tck+0.5n} 0)
VW1 wn1 0 pwl(0 {vdd} {16.5*tck} {vdd} {16.5*tck+0.5n} 0 {32*tck} 0 {32*tck+0.5n} {vdd})
VB1 bn1 0 pwl(0 0 {31.5*tck} 0 {31.5*tck+0.5n} {vdd} {32.5*tck} {vdd} {32.5*tck+0.5n} 0)
* read TGs, on [s + 1/2, e): slot 1 in R1, R3 of periods 0 and 2 and R2 of periods 1 and 3;
* slot 0 in the others (period p starts at t0 + 40 p ticks); slot 1 also from time 0 (so the bus
* never floats at the operating point, where the follower would start saturated) to the end of R1
* of the warm-up period, and in its R2 and R3
VR1 rn1 0 pwl(0 0 {tw+8*tck} 0 {tw+8*tck+0.5n} {vdd}
+ {tw+8.5*tck} {vdd} {tw+8.5*tck+0.5n} 0 {tw+16*tck} 0 {tw+16*tck+0.5n} {vdd}
+ {tw+16.5*tck} {vdd} {tw+16.5*tck+0.5n} 0 {tw+24*tck} 0 {tw+24*tck+0.5n} {vdd}
+ {t0+0.5*tck} {vdd} {t0+0.5*tck+0.5n} 0 {t0+8*tck} 0 {t0+8*tck+0.5n} {vdd}
+ {t0+16.5*tck} {vdd} {t0+16.5*tck+0.5n} 0 {t0+24*tck} 0 {t0+24*tck+0.5n} {vdd}
+ {t0+48.5*tck} {vdd} {t0+48.5*tck+0.5n} 0 {t0+56*tck} 0 {t0+56*tck+0.5n} {vdd}
+ {t0+80.5*tck} {vdd} {t0+80.5*tck+0.5n} 0 {t0+88*tck} 0 {t0+88*tck+0.5n} {vdd}
+ {t0+96.5*tck} {vdd} {t0+96.5*tck+0.5n} 0 {t0+104*tck} 0 {t0+104*tck+0.5n} {vdd}
+ {t0+128.5*tck} {vdd} {t0+128.5*tck+0.5n} 0 {t0+136*tck} 0 {t0+136*tck+0.5n} {vdd})
VR0 rn0 0 pwl(0 {vdd}
+ {t0+8.5*tck} {vdd} {t0+8.5*tck+0.5n} 0 {t0+16*tck} 0 {t0+16*tck+0.5n} {vdd}
+ {t0+40.5*tck} {vdd} {t0+40.5*tck+0.5n} 0 {t0+48*tck} 0 {t0+48*tck+0.5n} {vdd}
+ {t0+56.5*tck} {vdd} {t0+56.5*tck+0.5n} 0 {t0+64*tck} 0 {t0+64*tck+0.5n} {vdd}
+ {t0+88.5*tck} {vdd} {t0+88.5*tck+0.5n} 0 {t0+96*tck} 0 {t0+96*tck+0.5n} {vdd}
+ {t0+120.5*tck} {vdd} {t0+120.5*tck+0.5n} 0 {t0+128*tck} 0 {t0+128*tck+0.5n} {vdd}
+ {t0+136.5*tck} {vdd} {t0+136.5*tck+0.5n} 0 {t0+144*tck} 0 {t0+144*tck+0.5n} {vdd})
* taps 2, 4, 6 read in R1, R2, R3 of every period from the warm-up period's (tw = t0 - 40 ticks):
* ME and AT on [s + 1/2, e), AV off [s, e + 1/2), BV off [e - 1/2, 40 + 1/2)
VM2 mn2 0 pulse({vdd} 0 {tw+0.5*tck} 0.5n 0.5n {7.5*tck-0.5n} {40*tck})
VA2 an2 0 pulse(0 {vdd} {tw} 0.5n 0.5n {8.5*tck-0.5n} {40*tck})
VV2 vn2 0 pulse(0 {vdd} {tw+7.5*tck} 0.5n 0.5n {33*tck-0.5n} {40*tck})
VM4 mn4 0 pulse({vdd} 0 {tw+8.5*tck} 0.5n 0.5n {7.5*tck-0.5n} {40*tck})
VA4 an4 0 pulse(0 {vdd} {tw+8*tck} 0.5n 0.5n {8.5*tck-0.5n} {40*tck})
VV4 vn4 0 pulse(0 {vdd} {tw+15.5*tck} 0.5n 0.5n {25*tck-0.5n} {40*tck})
VM6 mn6 0 pulse({vdd} 0 {tw+16.5*tck} 0.5n 0.5n {7.5*tck-0.5n} {40*tck})
VA6 an6 0 pulse(0 {vdd} {tw+16*tck} 0.5n 0.5n {8.5*tck-0.5n} {40*tck})
VV6 vn6 0 pulse(0 {vdd} {tw+23.5*tck} 0.5n 0.5n {17*tck-0.5n} {40*tck})
* the buffer's class-AB refresh RFB: closed [24 + 1/2, 39 + 1/2) of every period, and from time 0
* to the first period (as in reset)
VRF rfn 0 pulse(0 {vdd} {tw-0.5*tck} 0.5n 0.5n {25*tck-0.5n} {40*tck})
VOFF off_n 0 {vdd}
VON on_n 0 0
XIW0 w0 wn0 vdd 0 sg13g2_inv_2
XBW0 w0_n wn0 vdd 0 sg13g2_buf_2
XIW1 w1 wn1 vdd 0 sg13g2_inv_2
XBW1 w1_n wn1 vdd 0 sg13g2_buf_2
XIB0 bp0 bn0 vdd 0 sg13g2_inv_2
XIB1 bp1 bn1 vdd 0 sg13g2_inv_2
XIR0 r0 rn0 vdd 0 sg13g2_inv_2
XBR0 r0_n rn0 vdd 0 sg13g2_buf_2
XIR1 r1 rn1 vdd 0 sg13g2_inv_2
XBR1 r1_n rn1 vdd 0 sg13g2_buf_2
XIOF wx off_n vdd 0 sg13g2_inv_2
XBOF wx_n off_n vdd 0 sg13g2_buf_2
XION bpx on_n vdd 0 sg13g2_inv_2
* the taps' gates, one kit inverter each as in seqdrv (inv_2 for the mux, inv_1 for the sections)
XIM2 me2 mn2 vdd 0 sg13g2_inv_2
XIT2 at2 mn2 vdd 0 sg13g2_inv_1
XIA2 av2 an2 vdd 0 sg13g2_inv_1
XIV2 bv2 vn2 vdd 0 sg13g2_inv_1
XIM4 me4 mn4 vdd 0 sg13g2_inv_2
XIT4 at4 mn4 vdd 0 sg13g2_inv_1
XIA4 av4 an4 vdd 0 sg13g2_inv_1
XIV4 bv4 vn4 vdd 0 sg13g2_inv_1
XIM6 me6 mn6 vdd 0 sg13g2_inv_2
XIT6 at6 mn6 vdd 0 sg13g2_inv_1
XIA6 av6 an6 vdd 0 sg13g2_inv_1
XIV6 bv6 vn6 vdd 0 sg13g2_inv_1
XIRF rf rfn vdd 0 sg13g2_inv_1
* static gates of the array's other switches: gon (idle AV, BV of disabled sections), goff
XIGN gon on_n vdd 0 sg13g2_inv_1
XIGF goff off_n vdd 0 sg13g2_inv_1
XHB vin vcm bus vdd 0 w0 w1 wx wx w0_n w1_n wx_n wx_n bp0 bp1 bpx bpx r0 r1 wx wx r0_n r1_n wx_n wx_n holdbank
XBUF bus be be vbp vdd 0 rf hs_n opamp
* bus wiring as estimated in the top: 12 fF guarded by the buffer output, 3 fF to ground; the
* buffer output's route to the six taps' mux switches
CBG bus be 12f
CBS bus 0 3f
CBE be 0 60f
* the coefficient array: taps 2, 4, 6 read BE (ME, sections 1, 2 and 4 Cu enabled, positive); every
* other section disabled (AV, BV on); BO (the other buffer), the summing node (every BS open) and
* CF's plates on VCM
XARR vin be vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ at2 av2 bv2 goff goff at2 av2 bv2 goff goff at2 av2 bv2 goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ at4 av4 bv4 goff goff at4 av4 bv4 goff goff at4 av4 bv4 goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ at6 av6 bv6 goff goff at6 av6 bv6 goff goff at6 av6 bv6 goff goff
+ goff goff me2 goff goff goff me4 goff goff goff me6 goff coefarray
.control
set num_threads=1
save v(xhb.t0) v(xhb.g0) v(xhb.t1) v(xhb.g1) v(bus) v(be)
+ v(xarr.a22) v(xarr.b22) v(xarr.a42) v(xarr.b42) v(xarr.a62) v(xarr.b62)
let tstop = t0 + 160*tck
tran 0.25n $&tstop
let v0 = v(xhb.t0) - v(xhb.g0)
let v1 = v(xhb.t1) - v(xhb.g1)
let q2 = v(xarr.a22) - v(xarr.b22)
let q4 = v(xarr.a42) - v(xarr.b42)
let q6 = v(xarr.a62) - v(xarr.b62)
* window starts (ticks from t0) of slot 0's reads, and of the slot 1 read just after each (the pair
* for settle_pct; the last one pairs with the read of slot 1 just before it); the tap of each
* (2, 4, 6 for R1, R2, R3)
compose s0r values 8 40 56 88 120 136
compose s1r values 16 48 80 96 128 128
compose tp0 values 4 2 6 4 2 6
compose tp1 values 6 4 2 6 4 4
* end of the read before each (the bus then holds that read's value; across S it floats and drifts,
* which the slot's loss does not follow)
compose pe0 values 8 24 56 88 104 136
compose pe1 values 16 48 64 96 128 128
let worst = 0
let sworst = 0
let iworst = 0
let k = 0
while k < 6
  let sa = t0 + s0r[k]*tck
  let ea = sa + 8*tck
  let sb = t0 + s1r[k]*tck
  let eb = sb + 8*tck
* each slot before its read (a quarter tick into the window, before the read TG closes) and after it
* (half a tick after the read TG opens), and the bus at the end of the read before (a quarter tick
* before that read's TG opens)
  let tba = sa + 0.25*tck
  let taa = ea + 0.5*tck
  let tbb = sb + 0.25*tck
  let tab = eb + 0.5*tck
  let tpa = t0 + pe0[k]*tck - 0.25*tck
  let tpb = t0 + pe1[k]*tck - 0.25*tck
  meas tran va0 find v0 at=$&tba
  meas tran va1 find v0 at=$&taa
  meas tran vbusa find v(bus) at=$&tpa
  meas tran vb0 find v1 at=$&tbb
  meas tran vb1 find v1 at=$&tab
  meas tran vbusb find v(bus) at=$&tpb
* the pair's losses and differences to the bus; their difference is the share of the difference
* that a read takes, their mean the part common to both slots (the read TG's charge injection,
* an offset), printed apart
  let da = va0 - va1
  let db = vb0 - vb1
  let xa = va0 - (vbusa - 0.25)
  let xb = vb0 - (vbusb - 0.25)
  let frac = (da - db) / (xa - xb) * 100
  let inj = (da + db) / 2 * 1000
  if frac > worst
    let worst = frac
  end
  if abs(inj) > abs(iworst)
    let iworst = inj
  end
* tap samples (frozen since BV opened at e - 1/2), read at e + 1/4 tick
  let tqa = ea + 0.25*tck
  let tqb = eb + 0.25*tck
  if tp0[k] = 2
    meas tran qa find q2 at=$&tqa
  end
  if tp0[k] = 4
    meas tran qa find q4 at=$&tqa
  end
  if tp0[k] = 6
    meas tran qa find q6 at=$&tqa
  end
  if tp1[k] = 2
    meas tran qb find q2 at=$&tqb
  end
  if tp1[k] = 4
    meas tran qb find q4 at=$&tqb
  end
  if tp1[k] = 6
    meas tran qb find q6 at=$&tqb
  end
* errors of each tap sample against its slot after the read; half their difference: the
* follower's unfinished part of the step (it has the sign of the step: a lagging follower reads
* slot 0 low and slot 1 high)
  let ea0 = qa - va1
  let eb1 = qb - vb1
  let sp = abs(eb1 - ea0) / 2 / (va1 - vb1) * 100
  if sp > sworst
    let sworst = sp
  end
  echo "info: read pair $&k: slot 0 loses $&da V of $&xa V, slot 1 $&db V of $&xb V: $&frac %; tap errors $&ea0, $&eb1 V"
  let k = k + 1
end
let res_mv = ea0 * 1000
let loss_pct = worst
let bus_ff = worst / 100 * 10000
let settle_pct = sworst
let inj_mv = iworst
echo "loss_pct = $&loss_pct"
echo "bus_ff = $&bus_ff"
echo "inj_mv = $&inj_mv"
echo "settle_pct = $&settle_pct"
echo "res_mv = $&res_mv"
.endc
.end
