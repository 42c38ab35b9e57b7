noise: output noise of the default programme, an estimate from .noise and kT/C
* ngspice has no periodic noise analysis, so this deck estimates the sampled output noise of the
* default programme (coefficients 0,1,3,7,3,1,0; CF = 6 Cu; Cu = 1 pF; C_H = 10 pF) as a sum of
* independent terms, each printed by name in uVrms referred to the output (VOUT at the converter's
* sampling instant):
*   tap_sampling   kT * sum(C_k) / CF^2: the kT/C left on the tap sections when their plates open
*   cf_reset       kT / CF: CF's reset to VCM/VOCM before S
*   hold_slots     sum(h_k/CF)^2 * kT/C_H: each sample's kT/C on its slot, read by every tap that uses it
*   read_switches  sum(h_k/CF)^2 * 4kT R_on * integral |H_tg(f)|^2 df: the read TG's channel noise in
*                  series with the follower input, band-limited by the follower and the tap's RC
*                  (H_tg from an AC run with a 0 V source in series with the TG; R_on of the TG at
*                  0.25 V from an operating point with +-0.5 mV across it)
*   bank_buffers   sum_k (h_k/CF)^2 * (white part of the .noise of the follower at tap k's capacitor,
*                  less the tap's own switches (mux, AT, BV: their kT/C is tap_sampling) and less the
*                  read TG's part above): the buffer's noise tracked on the tap and sampled
*   summer         the summer's closed-loop .noise at VOUT in S (op-amp, CF and tap transfer
*                  switches, beta = CF/(CF + 15 pF + parasitics) from the real loop), integrated from
*                  1 kHz to 10 GHz like the followers: no phase subtracts the op-amp's input (SUMN's
*                  plates are set against VCM, not against the op-amp's input), so its 1/f and white
*                  noise reach VOUT through 1/beta at every frequency, as its offset does. SUMN floats
*                  in S, so the gate-current noise on SUMN shows as 1/f^2 below ~10 kHz (integrated
*                  for ever, where CF's reset every period removes it); it is kept: about 10 uVrms in
*                  quadrature at tt, an overestimate
*   flicker        the buffers' 1/f: the .noise density at the 7 Cu tap in excess of its floor,
*                  integrated from 1 kHz to fs/2, at the low-frequency gain (sum of the even taps'
*                  h/CF)^2 + (odd taps')^2 = 1 + 2.25 (no CDS cancels it); the summer's 1/f is in
*                  the summer term
* Fixed here (they had made the terms wrong): the followers' tap nodes were named as the summer's S
* sections (a1_1, b1_1, a3_x, b3_x), which tied followers 1 and 3 to VCM and SUMN through switches
* (the three followers then disagreed 4x at 1 MHz, and SUMN had a ~1 kohm path to VCM that raised
* the summer's noise gain below ~10 MHz); the summer's term started at 1/(2 pi T_S) (and with a factor
* 2 wrong, 5 fs/(2 pi)), which dropped its 1/f and ~25 uVrms of its white noise; bank_buffers held the
* tap switches' kT/C a second time.
* The white parts are the .noise output integrated from 1 kHz to 10 GHz less the flicker excess.
* Below 1 kHz (the bench's servo acts there) nothing is counted: drift slower than 1 ms is left to
* the offset budget.
* kT uses the circuit temperature (the corner's .temp, read through 'temper'); capacitances are the
* kit's cap_cmim at the corner's cap setting, measured in an AC run. Terms are added as independent
* powers (the correlation through the shared bias and references is neglected).
* Noise sanity checks (bench only, ideal 1 pF): a kit rppd resistor, a kit NMOS switch (triode) and
* a kit NMOS diode each across 1 pF must give v^2 * C / kT of about 1, 1 and 0.5..1; outside 0.3..2
* the deck prints an error (which voids the run) and meta checks_failed 1, and the post script
* prints no vn_uvrms (a failed check is never a pass).
* Circuits as in ac_buf and ac_sum: one bias cell feeds three followers, which drive taps of 1, 3
* and 7 Cu of the coefficient array itself (the coefarray cell: its mux, AT and BV switches), and
* the summer; references through 50 ohm with their 50 pF decaps; gates from kit inverters. The
* op-amps' class-AB gates are held at their refreshed level (see the control section). No KLU.
.param hs=1
.csparam hsc={hs}
.csparam vddv={vdd}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
* mode pin and its kit drivers
vhs hsin 0 {hs*vdd}
xih hsn hsin vdd 0 sg13g2_inv_1
xih2 hsb hsn vdd 0 sg13g2_inv_1
* static gate levels from kit inverters: gon high, goff low
vlo lo 0 0
xion gon lo vdd 0 sg13g2_inv_4
xioff goff gon vdd 0 sg13g2_inv_4
* bias: 10 uA from the bench into IBIAS
ibias vdd ibias 10u
xbias ibias hsb hsn vbp vdd 0 bias
* references through 50 ohm, 50 pF decaps (the top's)
vvcm vcmsrc 0 0.25
rvcm vcmsrc vcm 50
xdcm vcm 0 cap_cmim w=182.6u l=182.6u
vvocm vocmsrc 0 0.6
rvocm vocmsrc vocm 50
xdco vocm 0 cap_cmim w=182.6u l=182.6u
* circuit temperature in K (bench only, read after the operating point)
btk tk 0 v=temper+273.15
rtk tk 0 1k noisy=0
* slot level 0.25 V (the held charge's DC level, through a noiseless 10 Mohm: the slot's own kT/C
* is the hold_slots term)
vslot slotsrc 0 dc 0.25 ac 0
*
* ---- three followers reading a slot each, loaded with taps of 1, 3 and 7 Cu of the array -------
* Slot: 10 pF to VCM, read through a TG of the hold bank's read size (2 um NMOS, 0.5 um PMOS); a 0 V
* source between them carries the AC probe for the TG's noise transfer. Bus wiring as the top's
* (12 fF guarded by the follower's output, 3 fF to ground), output route 60 fF.
rslt1 slotsrc st1 10meg noisy=0
xch1 st1 vcm cap_cmim w=81.65u l=81.65u
vtg1 st1 sv1 dc 0 ac 0
xrd1 sv1 bus1 gon goff vdd 0 tg wn=2u wp=0.5u
cbg1 bus1 out1 12f
cbs1 bus1 0 3f
xbuf1 bus1 out1 out1 vbp vdd 0 rf1 hsn opamp
cwo1 out1 0 60f
rslt3 slotsrc st3 10meg noisy=0
xch3 st3 vcm cap_cmim w=81.65u l=81.65u
vtg3 st3 sv3 dc 0 ac 0
xrd3 sv3 bus3 gon goff vdd 0 tg wn=2u wp=0.5u
cbg3 bus3 out3 12f
cbs3 bus3 0 3f
xbuf3 bus3 out3 out3 vbp vdd 0 rf3 hsn opamp
cwo3 out3 0 60f
rslt7 slotsrc st7 10meg noisy=0
xch7 st7 vcm cap_cmim w=81.65u l=81.65u
vtg7 st7 sv7 dc 0 ac 0
xrd7 sv7 bus7 gon goff vdd 0 tg wn=2u wp=0.5u
cbg7 bus7 out7 12f
cbs7 bus7 0 3f
xbuf7 bus7 out7 out7 vbp vdd 0 rf7 hsn opamp
cwo7 out7 0 60f
* refresh gates of the followers' class-AB stages (level set in the control section)
vrf1 rf1 0 {vdd}
vrf3 rf3 0 {vdd}
vrf7 rf7 0 {vdd}
* the coefficient array (the coefarray cell, as the drawn array will replace it), taps in a
* positive read (AT on, plate B on VCM by BV, AV off), every other section disabled (AV, BV on),
* the summing node and CF's plates on VCM: array 1: follower 7 on BE reads tap 2 (1, 2 and 4 Cu:
* 7 Cu, mux ME2), follower 3 on BO tap 1 (1 and 2 Cu: 3 Cu, MO1); array 2: follower 1 on BO tap 1
* (its 1 Cu section, MO1)
xarr1 vcm out7 out3 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ gon goff gon goff goff gon goff gon goff goff goff gon gon goff goff
+ gon goff gon goff goff gon goff gon goff goff gon goff gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff goff goff goff goff goff goff coefarray
xarr2 vcm vcm out1 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ gon goff gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon goff goff goff goff goff goff goff goff goff goff coefarray

*
* ---- TG on-resistance at 0.25 V: the read TG's sizing with +-0.5 mV across it ---------------------
vra ra 0 0.2505
vrb rb 0 0.2495
xrdr ra rb gon goff vdd 0 tg wn=2u wp=0.5u
*
* ---- capacitance of the kit cells at this corner (AC at 1 MHz) ------------------------------------
vcu1 cu1 0 dc 0 ac 0
xcu1 cu1 0 cap_cmim w=25.82u l=25.82u
vcu2 cu2 0 dc 0 ac 0
xcu2 cu2 0 cap_cmim w=36.51u l=36.51u
vcu4 cu4 0 dc 0 ac 0
xcu4 cu4 0 cap_cmim w=51.64u l=51.64u
vcuh cuh 0 dc 0 ac 0
xcuh cuh 0 cap_cmim w=81.65u l=81.65u
*
* ---- noise sanity checks (bench only): kit devices across an ideal 1 pF ----------------------------
vck ck 0 dc 0 ac 0
* kit poly resistor (rppd, ~10 kohm)
xckr ckr 0 0 rppd w=0.5u l=20u
cckr ckr 0 1p
* kit NMOS switch, on, at V_DS = 0
xckm ckm gon 0 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
cckm ckm 0 1p
* kit NMOS diode at 10 uA
ickd vdd ckd 10u
xckd ckd ckd 0 0 sg13_lv_nmos w=10u l=1u ad={10u*0.34u} as={10u*0.34u} pd={2*(10.34u)} ps={2*(10.34u)}
cckd ckd 0 1p
*
* ---- summer in S: sections 1, 2 in the loop, 0 and 3 parked; C_LS precharging ------------------
xsum sumn out vcm vocm vbp vdds 0 x0 xp xp x3 y0 yp yp y3
+ goff gon goff gon gon goff
+ gon goff gon goff goff gon
+ gon goff gon goff goff gon
+ goff gon goff gon gon goff
+ gon goff goff gon rfs
+ summer
* the summer's class-AB refresh gate (in the filter LSR, open in S; level set in the control section)
vrfs rfs 0 {vdd}
* CF: 1, 2, 4, 8 pF (plate X top); sections 1 and 2 meet the probe at yc
xcf0 x0 y0 cap_cmim w=25.82u l=25.82u
xcf1 xp yc cap_cmim w=36.51u l=36.51u
xcf2 xp yc cap_cmim w=51.64u l=51.64u
xcf3 x3 y3 cap_cmim w=73.03u l=73.03u
* Tian probe: + on the load side (CF), Ii into the load side
vi yc yp dc 0 ac 1
ii 0 yc dc 0 ac 0
* VOUT: the converter's 2 pF sampling capacitor and 50 fF of wire
xcadc out 0 cap_cmim w=36.51u l=36.51u
xcwo out 0 cap_cmim w=5.77u l=5.77u
* output-level servo (bench only, as in ac_sum): SUMN floats in S; the servo sets its DC level through
* 1 MH and resonates with SUMN's ~20 pF near 40 Hz, so every integral here starts at 1 kHz
vvset vset 0 0.6
eserv srv vcm out vset 1
lserv srv sumn 1e6
*
* ---- tap sections of the default programme in S ------------------------------------------------
* enabled: B (top) -> SUMN by BS (1.5 um per Cu), A (bottom) -> VCM by AV (2 um per Cu)
xct1_1 b1_1 a1_1 cap_cmim w=25.82u l=25.82u
xbs1_1 b1_1 gon sumn 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xav1_1 a1_1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xct2_1 b2_1 a2_1 cap_cmim w=25.82u l=25.82u
xbs2_1 b2_1 gon sumn 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xav2_1 a2_1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xct2_2 b2_2 a2_2 cap_cmim w=36.51u l=36.51u
xbs2_2 b2_2 gon sumn 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xav2_2 a2_2 gon vcm 0 sg13_lv_nmos w=4u l=0.13u ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
xct3_1 b3_1 a3_1 cap_cmim w=25.82u l=25.82u
xbs3_1 b3_1 gon sumn 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xav3_1 a3_1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xct3_2 b3_2 a3_2 cap_cmim w=36.51u l=36.51u
xbs3_2 b3_2 gon sumn 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xav3_2 a3_2 gon vcm 0 sg13_lv_nmos w=4u l=0.13u ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
xct3_4 b3_4 a3_4 cap_cmim w=51.64u l=51.64u
xbs3_4 b3_4 gon sumn 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xav3_4 a3_4 gon vcm 0 sg13_lv_nmos w=8u l=0.13u ad={8u*0.34u} as={8u*0.34u} pd={2*(8u+0.34u)} ps={2*(8u+0.34u)}
xct4_1 b4_1 a4_1 cap_cmim w=25.82u l=25.82u
xbs4_1 b4_1 gon sumn 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xav4_1 a4_1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xct4_2 b4_2 a4_2 cap_cmim w=36.51u l=36.51u
xbs4_2 b4_2 gon sumn 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xav4_2 a4_2 gon vcm 0 sg13_lv_nmos w=4u l=0.13u ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
xct5_1 b5_1 a5_1 cap_cmim w=25.82u l=25.82u
xbs5_1 b5_1 gon sumn 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xav5_1 a5_1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
* disabled sections: BS off on SUMN (plate B on VCM)
xbsoff0_1 sumn goff vcm 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xbsoff0_2 sumn goff vcm 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xbsoff0_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xbsoff1_2 sumn goff vcm 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xbsoff1_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xbsoff2_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xbsoff4_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xbsoff5_2 sumn goff vcm 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xbsoff5_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
xbsoff6_1 sumn goff vcm 0 sg13_lv_nmos w=1.5u l=0.13u ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*(1.5u+0.34u)} ps={2*(1.5u+0.34u)}
xbsoff6_2 sumn goff vcm 0 sg13_lv_nmos w=3.0u l=0.13u ad={3.0u*0.34u} as={3.0u*0.34u} pd={2*(3.0u+0.34u)} ps={2*(3.0u+0.34u)}
xbsoff6_4 sumn goff vcm 0 sg13_lv_nmos w=6.0u l=0.13u ad={6.0u*0.34u} as={6.0u*0.34u} pd={2*(6.0u+0.34u)} ps={2*(6.0u+0.34u)}
* summing-node route over the array (estimate): 40 fF
* summing-node route over the array (estimate): 40 fF
xcwsum sumn 0 cap_cmim w=5.16u l=5.16u
*
.control
set num_threads=1
* scalars are carried between plots as strings (set), since each analysis opens a new plot
let fsv = 250e3*(1 + 7*hsc)
set fhalf = "$&fsv"
set fail = 0
save v(tk) i(vra) v(out) v(xbuf1.vb6) v(xbuf1.g6) v(xbuf3.vb6) v(xbuf3.g6) v(xbuf7.vb6) v(xbuf7.g6)
+ v(xsum.xop.vb6) v(xsum.xop.g6)
* the op-amps' class-AB gates float in operation at the level their refresh left (VB6); .op and
* .noise have no such state, so each refresh gate is raised from VB6 in 25 mV steps until its
* switch, in weak inversion, holds the gate within 1 mV of VB6 against the gate's leakage; it then
* ties the gate's DC level through ~1 Mohm or more, whose noise lies below the 1 kHz where every
* integral here starts. A gate that no level below VDD holds fails the bench.
op
let vr = v(xbuf1.vb6)
set vg1 = "$&vr"
let vr = v(xbuf3.vb6)
set vg3 = "$&vr"
let vr = v(xbuf7.vb6)
set vg7 = "$&vr"
let vr = v(xsum.xop.vb6)
set vgs = "$&vr"
let dv = 1
while dv > 1e-3
  alter vrf1 dc=$vg1
  alter vrf3 dc=$vg3
  alter vrf7 dc=$vg7
  alter vrfs dc=$vgs
  op
  let d1 = abs(v(xbuf1.g6) - v(xbuf1.vb6))
  let d3 = abs(v(xbuf3.g6) - v(xbuf3.vb6))
  let d7 = abs(v(xbuf7.g6) - v(xbuf7.vb6))
  let ds = abs(v(xsum.xop.g6) - v(xsum.xop.vb6))
  let dv = max(max(d1, d3), max(d7, ds))
  let vr = 0
  if d1 > 1e-3
    let vr = $vg1 + 0.025
    set vg1 = "$&vr"
  end
  if d3 > 1e-3
    let vr = $vg3 + 0.025
    set vg3 = "$&vr"
  end
  if d7 > 1e-3
    let vr = $vg7 + 0.025
    set vg7 = "$&vr"
  end
  if ds > 1e-3
    let vr = $vgs + 0.025
    set vgs = "$&vr"
  end
  if vr > $&vddv
    let dv = 0
    set fail = 1
    echo "error: a refresh gate reached VDD without holding its class-AB gate; no total printed"
  end
end
echo "info: refresh gates at $vg1, $vg3, $vg7 V (followers), $vgs V (summer)"
let kt = 1.380649e-23*v(tk)
let ron = abs(1e-3/i(vra))
let tkv = v(tk)
let vo = v(out)
echo "info: T = $&tkv K, read TG R_on at 0.25 V = $&ron ohm, summer VOUT = $&vo V"
set kt = "$&kt"
set ron = "$&ron"
destroy all
*
* -- capacitances at this corner (at 1 MHz), and the TG's noise transfer to each tap capacitor --
alter vcu1 ac=1
alter vcu2 ac=1
alter vcu4 ac=1
alter vcuh ac=1
alter vtg1 ac=1
alter vtg3 ac=1
alter vtg7 ac=1
save i(vcu1) i(vcu2) i(vcu4) i(vcuh) v(xarr2.a10) v(xarr2.b10) v(xarr1.a11) v(xarr1.b11) v(xarr1.a22) v(xarr1.b22)
ac dec 20 1 1e10
let fr = real(frequency)
let nf = length(fr)
let k1 = 0
let k = 0
while k < nf
  if fr[k] < 1.0001e6
    let k1 = k
  end
  let k = k + 1
end
let cu1 = abs(imag(i(vcu1)[k1]))/(2*pi*fr[k1])
let cu2 = abs(imag(i(vcu2)[k1]))/(2*pi*fr[k1])
let cu4 = abs(imag(i(vcu4)[k1]))/(2*pi*fr[k1])
let cuh = abs(imag(i(vcuh)[k1]))/(2*pi*fr[k1])
let ctap = 5*cu1 + 3*cu2 + cu4
let cf = cu2 + cu4
echo "info: C(1 Cu) $&cu1, C(2 Cu) $&cu2, C(4 Cu) $&cu4, C_H $&cuh F; sum of tap sections $&ctap F, CF $&cf F"
let m1 = mag(v(xarr2.a10) - v(xarr2.b10))^2
let m3 = mag(v(xarr1.a11) - v(xarr1.b11))^2
let m7 = mag(v(xarr1.a22) - v(xarr1.b22))^2
let g1 = 0
let g3 = 0
let g7 = 0
let k = 1
while k < nf
  let km = k - 1
  let df = fr[k] - fr[km]
  let g1 = g1 + 0.5*(m1[k] + m1[km])*df
  let g3 = g3 + 0.5*(m3[k] + m3[km])*df
  let g7 = g7 + 0.5*(m7[k] + m7[km])*df
  let k = k + 1
end
echo "info: noise bandwidth of the read TG to the taps of 1, 3, 7 Cu: $&g1, $&g3, $&g7 Hz"
* (h_k/CF)^2 of the default programme: taps 1 and 5 (1 Cu), 2 and 4 (3 Cu), 3 (7 Cu), CF = 6 Cu
let w1 = 2*(1/6)^2
let w3 = 2*(3/6)^2
let w7 = (7/6)^2
let wsum = w1 + w3 + w7
let kt = $kt
let ron = $ron
let vrd2 = 4*kt*ron*(w1*g1 + w3*g3 + w7*g7)
let vtap2 = kt*ctap/(cf^2)
let vcf2 = kt/cf
let vhold2 = wsum*kt/cuh
let tg1 = 4*kt*ron*g1
let tg3 = 4*kt*ron*g3
let tg7 = 4*kt*ron*g7
echo "info: sum (h_k/CF)^2 = $&wsum"
set vrd2 = "$&vrd2"
set vtap2 = "$&vtap2"
set vcf2 = "$&vcf2"
set vhold2 = "$&vhold2"
set tg1 = "$&tg1"
set tg3 = "$&tg3"
set tg7 = "$&tg7"
set w1 = "$&w1"
set cu1 = "$&cu1"
set cu2 = "$&cu2"
set cu4 = "$&cu4"
set w3 = "$&w3"
set w7 = "$&w7"
destroy all
alter vcu1 ac=0
alter vcu2 ac=0
alter vcu4 ac=0
alter vcuh ac=0
alter vtg1 ac=0
alter vtg3 ac=0
alter vtg7 ac=0
alter vck ac=1
alter vslot ac=1
* noise vectors only (the save lists above would block them)
delete all
*
* -- noise sanity checks: v^2 * C / kT across the ideal 1 pF --
foreach nd ckr ckm ckd
  noise v($nd) vck dec 10 1 1e12
  let r = onoise_total^2*1e-12/$kt
  echo "noise_check_$nd = $&r"
  if r < 0.3 or r > 2
    set fail = 1
    echo "error: the kit device at $nd makes no or wrong noise in .noise; no total printed"
  end
  destroy all
end
*
* -- followers: .noise at each tap capacitor; summer: .noise at VOUT --
* Each .noise keeps every device's own density (pts_per_summary 1) and is written whole, as an
* ASCII raw file noise_<j>.raw (j = 0, 1, 2: the taps of 1, 3, 7 Cu; 3: VOUT), for the post script
* (benches/post/noise_post.py): the array is simulated extracted, where its devices are renumbered,
* so the tap's own switches (parity mux, AT, BV) are taken as every device of the tap's array
* instance (the instance's other devices sit on VCM or behind open switches), which a deck can't
* sum by name. The post takes them out (their noise on the section is its kT/C, counted in
* tap_sampling), checks that they made 0.5..1.2 of the section's kT/C, and prints bank_buffers,
* summer, flicker and vn_uvrms.
set filetype=ascii
set j = 0
foreach onode v(xarr2.a10,xarr2.b10) v(xarr1.a11,xarr1.b11) v(xarr1.a22,xarr1.b22) v(out)
  noise $onode vslot dec 20 1e3 1e10 1
  setplot noise1
  write noise_{$j}.raw
  let j = $j + 1
  set j = "$&j"
  destroy all
end
* what the post needs from the runs above (kT and capacitances at this corner, the read TG's
* part at each tap, the weights of the default programme, the four kT/C terms, fs/2)
let vbad = $fail
echo "meta checks_failed $&vbad"
echo "meta fhalf $fhalf"
echo "meta kt $kt"
echo "meta c_1cu $cu1"
echo "meta c_2cu $cu2"
echo "meta c_4cu $cu4"
echo "meta tg_parts $tg1,$tg3,$tg7"
echo "meta weights $w1,$w3,$w7"
echo "meta kTC_terms $vtap2,$vcf2,$vhold2,$vrd2"
echo "meta arrays xarr2,xarr1,xarr1"
let u_tap = sqrt($vtap2)*1e6
let u_cf = sqrt($vcf2)*1e6
let u_hold = sqrt($vhold2)*1e6
let u_rd = sqrt($vrd2)*1e6
echo "tap_sampling = $&u_tap"
echo "cf_reset = $&u_cf"
echo "hold_slots = $&u_hold"
echo "read_switches = $&u_rd"
.endc
.end
