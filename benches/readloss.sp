dabtapfilter readloss: charge a hold slot loses to its bank's bus at each read (review findings DR-6, R-1)
* One hold bank with its follower (the buffer sizing of the opamp cell, biased by the bias cell from
* 10 uA) driving the coefficient array's real tap 1 (the coefarray cell itself: mux ME1, the 1, 2 and
* 4 Cu sections with their AT, AV and BV switches, 7 Cu in all), the bus wiring guarded by the
* buffer output as in the top. Slot 0 samples VCM + 0.1 V, slot 1 VCM - 0.1 V; then the two are read
* in turn, slot 0 six times, each read 87.5 ns as in the filter. The tap switches as in a positive
* read: AT and ME with the read; AV (plate A to VCM) off half a tick before the read and on half a
* tick after it; BV (plate B to VCM) off for the last half tick of the read and the half tick after
* it. So every read starts with the tap's plate A at VCM and the follower's output at the other
* slot's value, as in the filter. A read shares the slot with the bus, which still holds the other
* slot's value: the slot loses C_bus / (C_H + C_bus) of the difference, and more if the follower has
* not settled when the read ends (the charge on its input pair is not returned). Figure: that
* fraction for the worst of slot 0's six reads, in %, and the bus capacitance it implies.
.param hs=1
.csparam vddv={vdd}
VDD vdd 0 {vdd}
VVCM vcm_src 0 0.25
RVCM vcm_src vcm 50
VIN vin_src 0 pwl(0 0.35 1.05u 0.35 1.06u 0.15)
RVIN vin_src vin 500
IBIAS vdd ibias 10u
VHS hs 0 {hs*vdd}
XHSN hs_n hs vdd 0 sg13g2_inv_1
XBIAS ibias hs hs_n vbp vdd 0 bias
* gate commands, active low into kit inverters (as the sequencer drives them); edges 0.5 ns
VW0 wn0 0 pwl(0 0 1.0u 0 1.0005u {vdd})
VB0 bn0 0 pwl(0 0 0.99u 0 0.9905u {vdd} 1.01u {vdd} 1.0105u 0)
VW1 wn1 0 pwl(0 0 2.0u 0 2.0005u {vdd})
VB1 bn1 0 pwl(0 0 1.99u 0 1.9905u {vdd} 2.01u {vdd} 2.0105u 0)
* reads every 100 ns from 2.1 us, slot 1 first: read window [s + 0.5 ns, s + 87.5 ns]
VR1 rn1 0 pulse({vdd} 0 2.1u 0.5n 0.5n 86.5n 200n)
VR0 rn0 0 pulse({vdd} 0 2.2u 0.5n 0.5n 86.5n 200n)
* tap 1: ME1 and AT with every read; AV off from s - 6.25 ns to s + 93.75 ns; BV off from
* s + 81.25 ns to s + 93.75 ns
VRD rdn 0 pulse({vdd} 0 2.1u 0.5n 0.5n 86.5n 100n)
VAV avn 0 pulse(0 {vdd} 2.09375u 0.5n 0.5n 99.5n 100n)
VBV bvn 0 pulse(0 {vdd} 2.18125u 0.5n 0.5n 12n 100n)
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
* the tap's gates, one kit inverter each as in seqdrv (inv_2 for the mux, inv_1 for the sections)
XIME me rdn vdd 0 sg13g2_inv_2
XIAT at rdn vdd 0 sg13g2_inv_1
XIAV av avn vdd 0 sg13g2_inv_1
XIBV bv bvn vdd 0 sg13g2_inv_1
* static gates of the array's other switches: gon (idle AV, BV of disabled sections), goff
XIGN gon on_n vdd 0 sg13g2_inv_1
XIGF goff off_n vdd 0 sg13g2_inv_1
XHB vin vcm bus vdd 0 w0 w1 wx wx w0_n w1_n wx_n wx_n bp0 bp1 bpx bpx r0 r1 wx wx r0_n r1_n wx_n wx_n holdbank
XBUF bus be be vbp vdd 0 opamp
* bus wiring as estimated in the top: 12 fF guarded by the buffer output, 3 fF to ground; the
* buffer output's route to the six taps' mux switches
CBG bus be 12f
CBS bus 0 3f
CBE be 0 60f
* the coefficient array: tap 1 reads BE (ME1, sections 1, 2 and 4 Cu enabled, positive); every
* other section disabled (AV, BV on); BO (the other buffer), the summing node (every BS open) and
* CF's plates on VCM
XARR vin be vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ at av bv goff goff at av bv goff goff at av bv goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ me goff goff goff goff goff goff goff goff goff goff goff coefarray
.control
set num_threads=1
save v(xhb.t0) v(xhb.g0) v(bus) v(be)
tran 0.5n 3.35u
let v0 = v(xhb.t0) - v(xhb.g0)
let worst = 0
let k = 0
while k < 6
  let tb = 2.199u + k * 0.2u
  let ta = 2.295u + k * 0.2u
  meas tran vbef find v0 at=$&tb
  meas tran vaft find v0 at=$&ta
  meas tran vbus find v(bus) at=$&tb
  let frac = (vbef - vaft) / (vbef - (vbus - 0.25)) * 100
  if frac > worst
    let worst = frac
  end
  let k = k + 1
end
* the follower's error at the end of slot 0's last read (its output against the slot, offset
* included, mV)
meas tran vbe_end find v(be) at=3.2875u
meas tran vsl_end find v(xhb.t0) at=3.2875u
let res_mv = (vbe_end - vsl_end) * 1000
let loss_pct = worst
let bus_ff = worst / 100 * 10000
echo "loss_pct = $&loss_pct"
echo "bus_ff = $&bus_ff"
echo "res_mv = $&res_mv"
.endc
.end
