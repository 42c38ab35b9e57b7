dabtapfilter readloss: charge a hold slot loses to its bank's bus at each read (review finding DR-6)
* One hold bank with its follower (the buffer sizing of the opamp cell, biased by the bias cell from
* 10 uA) driving a 7 pF tap through two small NMOS switches (mux and section), the bus wiring guarded
* by the buffer output as in the top. Slot 0 samples VCM + 0.1 V, slot 1 VCM - 0.1 V; then the two
* are read in turn, slot 0 six times, each read 87.5 ns as in the filter. A read shares the slot with
* the bus, which still holds the other slot's value: the slot loses C_bus / (C_H + C_bus) of the
* difference. Figure: that fraction for the worst of slot 0's six reads, in %, and the bus
* capacitance it implies.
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
* gate commands, active low into kit inverters (as the sequencer drives them)
VW0 wn0 0 pwl(0 0 1.0u 0 1.0005u {vdd})
VB0 bn0 0 pwl(0 0 0.99u 0 0.9905u {vdd} 1.01u {vdd} 1.0105u 0)
VW1 wn1 0 pwl(0 0 2.0u 0 2.0005u {vdd})
VB1 bn1 0 pwl(0 0 1.99u 0 1.9905u {vdd} 2.01u {vdd} 2.0105u 0)
* reads: slot 1 at 2.1 us, then slot 0 and slot 1 in turn every 100 ns, 87.5 ns each
VR0 rn0 0 pwl(0 {vdd} 2.2u {vdd} 2.2005u 0 2.2875u 0 2.288u {vdd}
+ 2.4u {vdd} 2.4005u 0 2.4875u 0 2.488u {vdd} 2.6u {vdd} 2.6005u 0 2.6875u 0 2.688u {vdd}
+ 2.8u {vdd} 2.8005u 0 2.8875u 0 2.888u {vdd} 3.0u {vdd} 3.0005u 0 3.0875u 0 3.088u {vdd}
+ 3.2u {vdd} 3.2005u 0 3.2875u 0 3.288u {vdd})
VR1 rn1 0 pwl(0 {vdd} 2.1u {vdd} 2.1005u 0 2.1875u 0 2.188u {vdd}
+ 2.3u {vdd} 2.3005u 0 2.3875u 0 2.388u {vdd} 2.5u {vdd} 2.5005u 0 2.5875u 0 2.588u {vdd}
+ 2.7u {vdd} 2.7005u 0 2.7875u 0 2.788u {vdd} 2.9u {vdd} 2.9005u 0 2.9875u 0 2.988u {vdd}
+ 3.1u {vdd} 3.1005u 0 3.1875u 0 3.188u {vdd})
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
XSON son on_n vdd 0 sg13g2_inv_1
XHB vin vcm bus vdd 0 w0 w1 wx wx w0_n w1_n wx_n wx_n bp0 bp1 bpx bpx r0 r1 wx wx r0_n r1_n wx_n wx_n holdbank
XBUF bus be be vbp vdd 0 opamp
* bus wiring as estimated in the top: 12 fF guarded by the buffer output, 3 fF to ground
CBG bus be 12f
CBS bus 0 3f
CBE be 0 60f
* the tap: mux and section switches (on), a 7 pF section on VCM
XMM be son tk 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS tk son ta 0 sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XCT vcm ta cap_cmim w=68.31u l=68.31u
.control
set num_threads=1
save v(xhb.t0) v(xhb.g0) v(bus)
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
let loss_pct = worst
let bus_ff = worst / 100 * 10000
echo "loss_pct = $&loss_pct"
echo "bus_ff = $&bus_ff"
.endc
.end
