ac_sum: summer loop in the summing phase, open-loop DC gain over the output range and loop phase margin
* Default programme in S: 15 pF of tap sections (taps 1..5 = 1, 3, 7, 3, 1 Cu) with plate B (top) on
* SUMN through its small NMOS switch (BS) and plate A (bottom) on VCM (AV); the 12 disabled sections'
* BS switches off on SUMN. CF = 6 Cu: sections 1 (2 pF) and 2 (4 pF) in the loop (XS, YO on), sections
* 0 and 3 parked (XV, YV on). C_LS in its precharge (LSS on, LSR off). VOUT loaded with the
* converter's 2 pF and 50 fF of wire. VCM and VOCM through 50 ohm with their 50 pF decaps.
* Loop gain by Tian's method (bench only): a probe (Vi in series, Ii into its load side) between the
* YO switches' side and CF's Y plates. The ports Y1/Y2 are joined at the probe and X1/X2 at CF's top
* plates: the switches scale with their section's weight, so those ports are equipotential in S.
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1: Vi = 1, run 2: Ii = 1 (checked on an RC loop
* with an analytic loop gain).
* DC: SUMN floats in S; a bench-only servo (VCVS and 1 MH, negligible above 100 Hz) sets the output
* level VSET: SUMN's DC follows VCM + (VOUT - VSET).
* Open-loop gain A = v(out) / (v(vcm) - v(sumn)) at 1 Hz, real loads, at VSET = 0.35..0.85 V.
.param hs=1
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
*
* ---- summer in S: sections 1, 2 in the loop, 0 and 3 parked; C_LS precharging ------------------
xsum sumn out vcm vocm vbp vdds 0 x0 xp xp x3 y0 yp yp y3
+ goff gon goff gon gon goff
+ gon goff gon goff goff gon
+ gon goff gon goff goff gon
+ goff gon goff gon gon goff
+ gon goff goff gon rfs
+ summer
* the class-AB refresh gate RF of the op-amp (in the filter LSR: closed in R1..R3, open in S);
* see the control section for its level here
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
* output-level servo (bench only)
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
xcwsum sumn 0 cap_cmim w=5.16u l=5.16u
*
.control
set num_threads=1
set fail = 0
let gworst = 1000
let pworst = 1000
foreach lvl 035 0475 060 0725 085
  if $lvl = 0475
    let lv = 0.475
  else
    if $lvl = 0725
      let lv = 0.725
    else
      let lv = $lvl/100
    end
  end
  alter vvset dc=$&lv
  save v(out) v(sumn) v(vcm) v(yc) i(vi) i(vdds) v(xsum.xop.g6) v(xsum.xop.vb6)
* the operating point of S: the op-amp's floating class-AB gate holds the level the refresh
* left (VB6). ngspice has no such state in .op or .ac, so RF is raised from VB6 in 25 mV steps
* until the refresh switch, in weak inversion, holds the gate within 1 mV of VB6 against the
* gate's leakage: its resistance (~1 Mohm or more) then ties the gate's DC level and leaves it
* floating above ~100 kHz. The gain at 1 Hz is that of the gate tied to VB6 (lower than with the
* gate floating); the loop at the crossover is the class-AB one.
  alter vrfs dc=$&vddv
  op
  let vr = v(xsum.xop.vb6)
  set vrs = "$&vr"
  let dv = 1
  while dv > 1e-3
    alter vrfs dc=$vrs
    op
    let dv = abs(v(xsum.xop.g6) - v(xsum.xop.vb6))
    let vr = $vrs + 0.025
    set vrs = "$&vr"
    if vr > $&vddv
      let dv = 0
      set fail = 1
      echo "error: the refresh gate reached VDD without holding the class-AB gate; no figure"
    end
  end
  let is = -i(vdds)*1e6
  let vo = v(out)
  echo "info: VSET $&lv V: VOUT $&vo V, summer supply current $&is uA"
  alter vi ac=1
  alter ii ac=0
  ac dec 40 1 1e9
  let a1 = v(out)/(v(vcm) - v(sumn))
  let v1 = v(yc)
  let i1 = i(vi)
  set p1 = $curplot
  alter vi ac=0
  alter ii ac=1
  ac dec 40 1 1e9
  let g0 = db({$p1}.a1[0])
  let v2 = v(yc)
  let i2 = i(vi)
  let lg = -1/(1 - 1/(2*({$p1}.i1*v2 - {$p1}.v1*i2) + {$p1}.v1 + i2))
  let mag = db(lg)
  let ph = 180/pi*cph(lg)
* first downward 0 dB crossing above 1 kHz (the servo acts below), interpolated; none: -999
  let pm = -999
  let fc = 0
  let fr = real(frequency)
  let n = length(mag)
  let k = 1
  let done = 0
  while k < n
    if done = 0
      if fr[k] > 1e3
        if mag[k] < 0
          let km = k - 1
          let t = mag[km]/(mag[km] - mag[k])
          let phc = ph[km] + t*(ph[k] - ph[km])
          let pm = 180 + phc
          let pm = pm - 360*floor((pm + 180)/360)
          let fc = fr[km]*exp(t*ln(fr[k]/fr[km]))
          let done = 1
        end
      end
    end
    let k = k + 1
  end
  echo "info: VSET $&lv V: open-loop gain $&g0 dB, loop crossover $&fc Hz, phase margin $&pm deg"
  if $fail = 0
    echo "gain_db_out$lvl = $&g0"
    echo "pm_deg_out$lvl = $&pm"
  end
  if g0 < gworst
    let gworst = g0
  end
  if pm < pworst
    let pworst = pm
  end
end
if $fail = 0
  echo "gain_db = $&gworst"
  echo "pm_deg = $&pworst"
end
.endc
.end
