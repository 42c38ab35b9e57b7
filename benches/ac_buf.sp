ac_buf: bank buffers as unity-gain followers, open-loop DC gain and loop phase margin
* Both buffers (the op-amp cell's default sizing, as in the top) share one bias cell, as in the filter. Each reads a
* 10 pF hold slot through a read TG onto its bus (18 fF of wiring); buffer E drives the largest tap
* (7 units: mux switch, then the 1, 2 and 4 pF sections through their own switches), buffer O the
* smallest (1 unit). Tap sections as in a positive read: plate A (MIM bottom) on the tap node,
* plate B (top) on VCM through its switch.
* Loop break (bench only): OUT reaches INM through 1 GH (DC path), and INM is driven through 1 F
* from the AC source, so T = -v(out)/v(inm) is the loop gain with the real output load.
* Conditions: slot (input) level 0.14, 0.25, 0.36 V. Printed: gain_db (worst open-loop gain at
* 1 Hz), pm_deg (worst phase margin), and the worst of each at every input level.
.param hs=1
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vddo vddo 0 {vdd}
* mode pin and its kit drivers, as in the top
vhs hsin 0 {hs*vdd}
xih hsn hsin vdd 0 sg13g2_inv_1
xih2 hsb hsn vdd 0 sg13g2_inv_1
* static switch gates: GON high, GOFF low, from kit inverters
vlo lo 0 0
xion gon lo vdd 0 sg13g2_inv_2
xioff goff gon vdd 0 sg13g2_inv_1
* bias: 10 uA from the bench into IBIAS
ibias vdd ibias 10u
xbias ibias hsb hsn vbp vdd 0 bias
* VCM 0.25 V through 50 ohm with 50 pF of on-chip decap (the top's)
vvcm vcmsrc 0 0.25
rvcm vcmsrc vcm 50
xdcm vcm 0 cap_cmim w=182.6u l=182.6u
* slot levels (bench only: sets the held charge's DC level through 10 Mohm)
vslot slotsrc 0 0.25
*
* ---- buffer E: largest tap (7 pF) ----------------------------------------------------------
rslte slotsrc ste 10meg
xche ste vcm cap_cmim w=81.65u l=81.65u
xrde ste buse gon goff vdd 0 tg wn=2u wp=2u
* bus wiring 18 fF
xwbe buse 0 cap_cmim w=3.46u l=3.46u
xbufe buse inme oute vbp vdde 0 opamp
le oute inme 1e9
cbe inme acte 1
vace acte 0 dc 0 ac 1
* output wiring 50 fF
xwoe oute 0 cap_cmim w=5.77u l=5.77u
* parity mux switch, 2 um / 0.13 um, gate on
xme oute gon te 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
* sections 1, 2, 4 pF: AT switch to plate A (bottom), plate B (top) to VCM through BV
xat1 te gon a1 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xc1 b1 a1 cap_cmim w=25.82u l=25.82u
xbv1 b1 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xat2 te gon a2 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xc2 b2 a2 cap_cmim w=36.51u l=36.51u
xbv2 b2 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xat4 te gon a4 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xc4 b4 a4 cap_cmim w=51.64u l=51.64u
xbv4 b4 gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
*
* ---- buffer O: smallest tap (1 pF) ---------------------------------------------------------
rslto slotsrc sto 10meg
xcho sto vcm cap_cmim w=81.65u l=81.65u
xrdo sto buso gon goff vdd 0 tg wn=2u wp=2u
xwbo buso 0 cap_cmim w=3.46u l=3.46u
xbufo buso inmo outo vbp vddo 0 opamp
lo outo inmo 1e9
cbo inmo acto 1
vaco acto 0 dc 0 ac 1
xwoo outo 0 cap_cmim w=5.77u l=5.77u
xmo outo gon to 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xato to gon ao 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
xco bo ao cap_cmim w=25.82u l=25.82u
xbvo bo gon vcm 0 sg13_lv_nmos w=2u l=0.13u ad={2u*0.34u} as={2u*0.34u} pd={2*(2.34u)} ps={2*(2.34u)}
*
.control
set num_threads=1
let gworst = 1000
let pworst = 1000
foreach lvl 014 025 036
  let lv = $lvl/100
  alter vslot dc=$&lv
  save v(oute) v(inme) v(outo) v(inmo) i(vdde) i(vddo)
  op
  let ie = -i(vdde)*1e6
  let io = -i(vddo)*1e6
  echo "info: slot $lvl V: buffer supply current E $&ie uA, O $&io uA"
  ac dec 40 1 1e9
  let gcond = 1000
  let pcond = 1000
  foreach buf e o
    let lg = -v(out{$buf})/v(inm{$buf})
    let mag = db(lg)
    let ph = 180/pi*cph(lg)
    let g0 = mag[0]
* first downward crossing of 0 dB, interpolated; no crossing leaves pm at -999 (a failure)
    let pm = -999
    let fc = 0
    let fr = real(frequency)
  let n = length(mag)
    let k = 1
    let done = 0
    while k < n
      if done = 0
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
      let k = k + 1
    end
    echo "info: slot $lvl V, buffer $buf: gain $&g0 dB, unity-gain $&fc Hz, phase margin $&pm deg"
    if g0 < gcond
      let gcond = g0
    end
    if pm < pcond
      let pcond = pm
    end
  end
  if gcond < gworst
    let gworst = gcond
  end
  if pcond < pworst
    let pworst = pcond
  end
  echo "gain_db_in$lvl = $&gcond"
  echo "pm_deg_in$lvl = $&pcond"

end
echo "gain_db = $&gworst"
echo "pm_deg = $&pworst"
.endc
.end
