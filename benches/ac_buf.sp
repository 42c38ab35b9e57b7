ac_buf: bank buffers as unity-gain followers, open-loop DC gain and loop phase margin
* Both buffers (the op-amp cell's default sizing, as in the top) share one bias cell, as in the
* filter. Each reads slot 0 of a hold bank (the holdbank cell: 10 pF, its four read TGs on the bus)
* through the bus wiring the top estimates (12 fF guarded by the buffer output, 3 fF to ground), and
* drives the coefficient array (the coefarray cell, as the drawn array will replace it) through the
* 60 fF of its output route: buffer E (on BE) the largest tap, tap 2 with its 1, 2 and 4 Cu sections
* in a positive read (mux ME2, AT on, plate B on VCM by BV: 7 Cu), buffer O (on BO) the smallest,
* tap 1 with its 1 Cu section alone (MO1, AT10, BV10); every other section disabled (AV, BV on), the
* other mux switches off, the summing node and CF's plates on VCM.
* Loop break (bench only): OUT reaches INM through 1 GH (DC path), and INM is driven through 1 F
* from the AC source, so T = -v(out)/v(inm) is the loop gain with the real output load.
* The class-AB gate of each buffer floats during a read at the level the refresh left (VB6); .op
* and .ac have no such state, so each buffer's refresh gate RF is raised from VB6 in 25 mV steps
* until its switch, in weak inversion, holds the gate within 1 mV of VB6 against the gate's leakage
* (0.35 V above VB6 at ss_cold, 0.1 V at ff_hot): it then ties the gate's DC level through ~1 Mohm
* or more and leaves it floating above ~100 kHz. The gain at 1 Hz is that of the gate tied to VB6,
* lower than with the gate floating; the loop at the crossover is the class-AB one. If no level
* holds the gate below VDD, no figure is printed.
* Conditions: slot (input) level 0.14, 0.25, 0.36 V. Printed: gain_db (worst open-loop gain at
* 1 Hz), pm_deg (worst phase margin), and the worst of each at every input level.
.param hs=1
.csparam vddv={vdd}
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vddo vddo 0 {vdd}
* mode pin and its kit drivers, as in the top
vhs hsin 0 {hs*vdd}
xih hsn hsin vdd 0 sg13g2_inv_1
xih2 hsb hsn vdd 0 sg13g2_inv_1
* static switch gates: gon high, goff low, from kit inverters (a TG's complement from the other)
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
* slot levels (bench only: sets the held charge's DC level through 10 Mohm and the closed write TGs;
* every write TG is closed, so that no slot floats: a floating slot left .op without a solution at
* ss_cold; only slot 0's read TG is closed)
vslot slotsrc 0 0.25
* refresh gates of the class-AB stages (level set in the control section)
vrfe rfe 0 {vdd}
vrfo rfo 0 {vdd}
*
* ---- buffer E: largest tap (7 Cu) ----------------------------------------------------------
rslte slotsrc vine 10meg
xhbe vine vcm buse vdde 0 gon gon gon gon goff goff goff goff gon gon gon gon gon goff goff goff
+ goff gon gon gon holdbank
cbge buse oute 12f
cbse buse 0 3f
xbufe buse inme oute vbp vdde 0 rfe opamp
le oute inme 1e9
cbe inme acte 1
vace acte 0 dc 0 ac 1
cwoe oute 0 60f
*
* ---- buffer O: smallest tap (1 Cu) ---------------------------------------------------------
rslto slotsrc vino 10meg
xhbo vino vcm buso vddo 0 gon gon gon gon goff goff goff goff gon gon gon gon gon goff goff goff
+ goff gon gon gon holdbank
cbgo buso outo 12f
cbso buso 0 3f
xbufo buso inmo outo vbp vddo 0 rfo opamp
lo outo inmo 1e9
cbo inmo acto 1
vaco acto 0 dc 0 ac 1
cwoo outo 0 60f
*
* ---- the coefficient array: tap 1 (1 Cu, section 0) on BO, tap 2 (7 Cu) on BE, positive reads
xarr vcm oute outo vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ gon goff gon goff goff goff gon gon goff goff goff gon gon goff goff
+ gon goff gon goff goff gon goff gon goff goff gon goff gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff goff goff goff goff goff goff coefarray
*
.control
set num_threads=1
set fail = 0
let gworst = 1000
let pworst = 1000
foreach lvl 014 025 036
  let lv = $lvl/100
  alter vslot dc=$&lv
  save v(oute) v(inme) v(outo) v(inmo) i(vdde) i(vddo) v(xbufe.vb6) v(xbufo.vb6) v(xbufe.g6) v(xbufo.g6)
  alter vrfe dc=$&vddv
  alter vrfo dc=$&vddv
  op
  let vr = v(xbufe.vb6)
  set vre = "$&vr"
  let vr = v(xbufo.vb6)
  set vro = "$&vr"
  let dv = 1
  while dv > 1e-3
    alter vrfe dc=$vre
    alter vrfo dc=$vro
    op
    let dve = abs(v(xbufe.g6) - v(xbufe.vb6))
    let dvo = abs(v(xbufo.g6) - v(xbufo.vb6))
    let dv = max(dve, dvo)
    let vr = 0
    if dve > 1e-3
      let vr = $vre + 0.025
      set vre = "$&vr"
    end
    if dvo > 1e-3
      let vr = $vro + 0.025
      set vro = "$&vr"
    end
    if vr > $&vddv
      let dv = 0
      set fail = 1
      echo "error: a refresh gate reached VDD without holding its class-AB gate; no figure"
    end
  end
  let ie = -i(vdde)*1e6
  let io = -i(vddo)*1e6
  echo "info: slot $lvl V: buffer supply current E $&ie uA, O $&io uA; refresh gates at $vre, $vro V"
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
  if $fail = 0
    echo "gain_db_in$lvl = $&gcond"
    echo "pm_deg_in$lvl = $&pcond"
  end
end
if $fail = 0
  echo "gain_db = $&gworst"
  echo "pm_deg = $&pworst"
end
.endc
.end
