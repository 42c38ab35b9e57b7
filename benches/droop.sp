dabtapfilter droop: a hold slot's droop over six slow periods (review finding DR-12)
* Two hold banks, their gates from kit inverters. In each, slot 0 samples (bottom-plate sampling:
* BP opens, then W) and holds for 24 us, six periods at 250 kS/s, while VIN and the bank's bus sit
* at the other end of the range, so every off switch leaks against it: bank A holds 0.36 V against
* 0.14 V, bank B 0.14 V against 0.36 V. Figure: the larger change of a held voltage (top plate less
* bottom plate), in uV.
.param hs=0
.csparam vddv={vdd}
VDD vdd 0 {vdd}
VVCM vcm_src 0 0.25
RVCM vcm_src vcm 50
VINA vina_src 0 pwl(0 0.36 1.05u 0.36 1.06u 0.14)
RVINA vina_src vina 500
VINB vinb_src 0 pwl(0 0.14 1.05u 0.14 1.06u 0.36)
RVINB vinb_src vinb 500
VBUSA busa_src 0 0.14
RBUSA busa_src busa 1k
VBUSB busb_src 0 0.36
RBUSB busb_src busb 1k
* gate commands (active low into kit inverters, as the sequencer drives them)
VWN0 wn0 0 pwl(0 0 1.01u 0 1.0105u {vdd})
VBN0 bn0 0 pwl(0 0 1.0u 0 1.0005u {vdd} 1.02u {vdd} 1.0205u 0)
VOFF off_n 0 {vdd}
VON on_n 0 0
XW0 w0 wn0 vdd 0 sg13g2_inv_2
XW0N w0_n w0 vdd 0 sg13g2_inv_2
XB0 bp0 bn0 vdd 0 sg13g2_inv_2
XWO wx off_n vdd 0 sg13g2_inv_2
XWON wx_n wx vdd 0 sg13g2_inv_2
XBON bpx on_n vdd 0 sg13g2_inv_2
XRO rx off_n vdd 0 sg13g2_inv_2
XRON rx_n rx vdd 0 sg13g2_inv_2
XHA vina vcm busa vdd 0 w0 wx wx wx w0_n wx_n wx_n wx_n bp0 bpx bpx bpx rx rx rx rx rx_n rx_n rx_n rx_n holdbank
XHB vinb vcm busb vdd 0 w0 wx wx wx w0_n wx_n wx_n wx_n bp0 bpx bpx bpx rx rx rx rx rx_n rx_n rx_n rx_n holdbank
.control
set num_threads=1
save v(xha.t0) v(xha.g0) v(xhb.t0) v(xhb.g0)
tran 10n 25.1u
let va = v(xha.t0) - v(xha.g0)
let vb = v(xhb.t0) - v(xhb.g0)
meas tran va1 find va at=1.1u
meas tran va2 find va at=25.1u
meas tran vb1 find vb at=1.1u
meas tran vb2 find vb at=25.1u
let dhi = abs(va2 - va1) * 1e6
let dlo = abs(vb2 - vb1) * 1e6
let dv_uv = dhi
if dlo > dhi
  let dv_uv = dlo
end
echo "dv_hi_uv = $&dhi"
echo "dv_lo_uv = $&dlo"
echo "dv_uv = $&dv_uv"
.endc
.end
