* model bench, block deck: the read path's gain against level (included by
* benches/model/model_bench.py after the corner's header, the blocks' netlist and the kit's cells).
* One follower (the opamp cell's buffer sizing, biased by the bias cell from 10 uA) reads a bus held
* at a DC level (source through 1 kOhm, the bus wiring of the top: 12 fF guarded by the follower's
* output, 3 fF to ground) into tap 2 of the coefficient array (mux ME, its 1, 2 and 4 Cu sections
* positive: 7 Cu); every other section disabled (AV, BV on), the summing node and CF's plates on
* VCM. One read window [s, e) = [8, 16) ticks with the sequencer's edges (design notes, "Timing"):
* the follower's class-AB refresh RF open from s - 1/2, ME and AT on [s + 1/2, e), AV off
* [s, e + 1/2), BV off from e - 1/2. The 4 Cu section's charge, v(A) - v(B), is frozen when BV opens
* and read at e + 1/4. The bus stands at its level from the start, so the read has no step to
* settle: what the section holds against the level is the follower's static error and what the
* tap's switches inject, both as the level sets them. Levels VCM + (-0.12, -0.06, 0, 0.06, 0.12) V,
* one transient each; printed as "info: read level U V: section Q V, follower V V" lines.
.param hs=1
.param tck={12.5n + (1-hs)*87.5n}
.param ts={8*tck} te={16*tck}
.csparam tck={tck}
.csparam te={te}
VDD vdd 0 {vdd}
VVCM vcm_src 0 0.25
RVCM vcm_src vcm 50
IBIAS vdd ibias 10u
VHS hs 0 {hs*vdd}
XHSN hs_n hs vdd 0 sg13g2_inv_1
XBIAS ibias hs hs_n vbp vdd 0 bias
* the bus: a DC level through 1 kOhm (the read TG and a 10 pF slot hold it in the filter)
VSLOT slot_src 0 0.25
RSLOT slot_src bus 1k
XBUF bus be be vbp vdd 0 rf hs_n opamp
CBG bus be 12f
CBS bus 0 3f
CBE be 0 60f
* gate commands, active low into kit inverters as the sequencer drives them; edges 0.5 ns
VRF rfn 0 pwl(0 0 {ts-0.5*tck} 0 {ts-0.5*tck+0.5n} {vdd})
VM2 mn2 0 pwl(0 {vdd} {ts+0.5*tck} {vdd} {ts+0.5*tck+0.5n} 0 {te} 0 {te+0.5n} {vdd})
VA2 an2 0 pwl(0 0 {ts} 0 {ts+0.5n} {vdd} {te+0.5*tck} {vdd} {te+0.5*tck+0.5n} 0)
VV2 vn2 0 pwl(0 0 {te-0.5*tck} 0 {te-0.5*tck+0.5n} {vdd})
VOFF off_n 0 {vdd}
VON on_n 0 0
XIRF rf rfn vdd 0 sg13g2_inv_1
XIM2 me2 mn2 vdd 0 sg13g2_inv_2
XIT2 at2 mn2 vdd 0 sg13g2_inv_1
XIA2 av2 an2 vdd 0 sg13g2_inv_1
XIV2 bv2 vn2 vdd 0 sg13g2_inv_1
XIGN gon on_n vdd 0 sg13g2_inv_1
XIGF goff off_n vdd 0 sg13g2_inv_1
XARR vcm be vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ at2 av2 bv2 goff goff at2 av2 bv2 goff goff at2 av2 bv2 goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff goff me2 goff goff goff goff goff goff goff goff goff coefarray
.control
set num_threads=1
let tq = te + 0.25*tck
let tb = te - 0.75*tck
let tstop = te + 0.5*tck
foreach lvl -0.12 -0.06 0 0.06 0.12
  let vs = 0.25 + $lvl
  alter vslot dc=$&vs
  save v(xarr.a22) v(xarr.b22) v(be)
  tran 0.25n $&tstop
  meas tran qa find v(xarr.a22) at=$&tq
  meas tran qb find v(xarr.b22) at=$&tq
  meas tran vf find v(be) at=$&tb
  let q = qa - qb
  echo "info: read level $lvl V: section $&q V, follower $&vf V"
  destroy all
end
.endc
.end
