ac_buf: bank buffers as unity-gain followers, open-loop DC gain and loop phase margin by double injection, loads from a tap of magnitude 0 to 7 Cu
* Both buffers (the op-amp cell's default sizing, as in the top) share one bias cell, as in the
* filter. Each reads slot 0 of a hold bank (the holdbank cell: 10 pF, its four read TGs on the bus)
* through the bus wiring the top estimates (12 fF guarded by the buffer output, 3 fF to ground), and
* drives the coefficient array (the coefarray cell, which the drawn array replaces) through the
* 60 fF of its output route and the mux switch of one tap. The taps carry the loads that a read
* can put on a follower, every section positive (AT on, plate B on VCM by BV) or disabled (AV, BV
* on, AT, BT off): tap 1 none (a tap of magnitude 0: the reads run whatever the coefficients, so a
* follower drives the bare tap node through its closed mux switch), tap 2 7 Cu, tap 3 1 Cu, tap 4
* 2 Cu, tap 5 4 Cu, tap 6 3 Cu; tap 0 disabled, the summing node (every BS open) and CF's plates on
* VCM. Each configuration closes one mux switch a buffer (kit inverters from bench levels). The
* sign-off runs three: each buffer with no section and with 7 Cu, and E with 1 Cu while O has 4 Cu;
* the record over the supply and temperature crossings runs six, adding O with 1 Cu and E with 4 Cu,
* and 2 and 3 Cu.
* Loop break (bench only): Middlebrook's double injection at the op-amp's inverting input. A 0 V
* source VIJ in series between OUT and INM keeps the loop closed at DC and INM on OUT, so the
* output carries the input pair's gate as in the follower; one AC run drives VIJ (voltage
* injection: T_v = -v(OUT)/v(INM)), a second drives IIJ, a current into INM (current injection:
* T_i = i_y/i_x, i_y the current from INM through VIJ into OUT, i_x the current from INM through
* VIX, a 0 V source, into the op-amp's input). One buffer is injected at a time, the other's loop
* closed: injected together, buffer O's swing moved E's margin by 2.3 deg (0.36 V, ss_cold, slow,
* no section on E, scratch run). benches/post/loop_post.py combines each buffer's two runs,
* T = (T_v T_i - 1)/(T_v + T_i + 2), and reads gain, crossover, phase and gain margin.
* The class-AB gate of each buffer floats during a read at the level the refresh left (VB6); .op
* and .ac have no such state, so each buffer's refresh gate RF is raised from VB6 in 25 mV steps
* until its switch, in weak inversion, holds the gate within 1 mV of VB6 against the gate's leakage
* (0.35 V above VB6 at ss_cold, 0.1 V at ff_hot): it then ties the gate's DC level through ~1 Mohm
* or more and leaves it floating above ~100 kHz. The gain at 1 Hz is that of the gate tied to VB6,
* lower than with the gate floating; the loop at the crossover is the class-AB one. If no level
* holds the gate below VDD, the deck prints an error and writes no loop data for that level, and
* the post script fails.
* Conditions: slot (input) levels 0.14, 0.15, 0.25, 0.35, 0.36 V (the input range 0.25 +- 0.1 V
* and 10 mV past either end, DR-1). Written: loop_<level>_<configuration>.dat (wrdata: v(OUT),
* v(INM) of the voltage run, i(VIJ), i(VIX) of the current run, buffer E then O), and meta lines
* naming the levels, each configuration's loads and whether every refresh gate held.
.param hs=1
* nconf: how many of the configurations (list in the control section) run: 3 in the sign-off, 6 in
* the record over the supply and temperature crossings (make records-buf)
.param nconf=3
.csparam nconf={nconf}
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
* mux gates ME<k> (tap k on BE) and MO<k> (on BO): one kit inv_2 each, as in seqdrv; a bench level
* at VDD keeps the switch open, 0 V closes it (the control section sets them)
vsme1 sme1 0 {vdd}
vsmo1 smo1 0 {vdd}
vsme2 sme2 0 {vdd}
vsmo2 smo2 0 {vdd}
vsme3 sme3 0 {vdd}
vsmo3 smo3 0 {vdd}
vsme4 sme4 0 {vdd}
vsmo4 smo4 0 {vdd}
vsme5 sme5 0 {vdd}
vsmo5 smo5 0 {vdd}
vsme6 sme6 0 {vdd}
vsmo6 smo6 0 {vdd}
xime1 me1 sme1 vdd 0 sg13g2_inv_2
ximo1 mo1 smo1 vdd 0 sg13g2_inv_2
xime2 me2 sme2 vdd 0 sg13g2_inv_2
ximo2 mo2 smo2 vdd 0 sg13g2_inv_2
xime3 me3 sme3 vdd 0 sg13g2_inv_2
ximo3 mo3 smo3 vdd 0 sg13g2_inv_2
xime4 me4 sme4 vdd 0 sg13g2_inv_2
ximo4 mo4 smo4 vdd 0 sg13g2_inv_2
xime5 me5 sme5 vdd 0 sg13g2_inv_2
ximo5 mo5 smo5 vdd 0 sg13g2_inv_2
xime6 me6 sme6 vdd 0 sg13g2_inv_2
ximo6 mo6 smo6 vdd 0 sg13g2_inv_2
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
* ---- buffer E ------------------------------------------------------------------------------
rslte slotsrc vine 10meg
xhbe vine vcm buse vdde 0 gon gon gon gon goff goff goff goff gon gon gon gon gon goff goff goff
+ goff gon gon gon holdbank
cbge buse oute 12f
cbse buse 0 3f
xbufe buse gme oute vbp vdde 0 rfe hsn opamp
vije inme oute dc 0 ac 1
iije 0 inme dc 0 ac 0
vixe inme gme dc 0
cwoe oute 0 60f
*
* ---- buffer O ------------------------------------------------------------------------------
rslto slotsrc vino 10meg
xhbo vino vcm buso vddo 0 gon gon gon gon goff goff goff goff gon gon gon gon gon goff goff goff
+ goff gon gon gon holdbank
cbgo buso outo 12f
cbso buso 0 3f
xbufo buso gmo outo vbp vddo 0 rfo hsn opamp
vijo inmo outo dc 0 ac 1
iijo 0 inmo dc 0 ac 0
vixo inmo gmo dc 0
cwoo outo 0 60f
*
* ---- the coefficient array: tap 0 and tap 1 disabled, tap 2 7 Cu, tap 3 1 Cu, tap 4 2 Cu,
* tap 5 4 Cu, tap 6 3 Cu (sections 1 and 2 Cu), positive reads
xarr vcm oute outo vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff goff gon gon goff goff
+ gon goff gon goff goff gon goff gon goff goff gon goff gon goff goff
+ gon goff gon goff goff goff gon gon goff goff goff gon gon goff goff
+ goff gon gon goff goff gon goff gon goff goff goff gon gon goff goff
+ goff gon gon goff goff goff gon gon goff goff gon goff gon goff goff
+ gon goff gon goff goff gon goff gon goff goff goff gon gon goff goff
+ me1 mo1 me2 mo2 me3 mo3 me4 mo4 me5 mo5 me6 mo6 coefarray
*
.control
set num_threads=1
* configuration k: buffer E on tap cfge[k], buffer O on tap cfgo[k]; tapcu[t-1]: tap t's load in Cu.
* The first three give each buffer no section and 7 Cu, and E 1 Cu and O 4 Cu; the last three
* swap those two, and add 2 and 3 Cu.
compose cfge values 1 2 3 5 4 6
compose cfgo values 2 1 5 3 6 4
compose tapcu values 0 7 1 2 4 3
set cfgs = ( )
foreach k 0 1 2 3 4 5
  if $k < nconf
    set cfgs = ( $cfgs $k )
  end
end
set fail = 0
set lvls = ""
set nlv = 0
foreach lvl 014 015 025 035 036
  let lv = $lvl/100
  alter vslot dc=$&lv
  save v(oute) v(inme) v(outo) v(inmo) i(vije) i(vijo) i(vixe) i(vixo) i(vdde) i(vddo) v(xbufe.vb6) v(xbufo.vb6)
  + v(xbufe.g6) v(xbufo.g6)
  alter vrfe dc=$&vddv
  alter vrfo dc=$&vddv
  op
  let vr = v(xbufe.vb6)
  set vre = "$&vr"
  let vr = v(xbufo.vb6)
  set vro = "$&vr"
  let dv = 1
  set held = 1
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
      set held = 0
      echo "error: a refresh gate reached VDD without holding its class-AB gate at slot $lvl V"
    end
  end
  let ie = -i(vdde)*1e6
  let io = -i(vddo)*1e6
  echo "info: slot $lvl V: buffer supply current E $&ie uA, O $&io uA; refresh gates at $vre, $vro V"
  if $held = 1
    foreach k $cfgs
      foreach t 1 2 3 4 5 6
        let ve = vddv
        let vo = vddv
        if cfge[$k] = $t
          let ve = 0
        end
        if cfgo[$k] = $t
          let vo = 0
        end
        alter vsme$t dc=$&ve
        alter vsmo$t dc=$&vo
      end
* one buffer injected at a time (the other's loop closed, as in the filter): a voltage run and a
* current run for E, then for O
      alter vije acmag=1
      alter iije acmag=0
      alter vijo acmag=0
      alter iijo acmag=0
      ac dec 40 1 1e9
      set pev = $curplot
      alter vije acmag=0
      alter iije acmag=1
      ac dec 40 1 1e9
      set pei = $curplot
      alter iije acmag=0
      alter vijo acmag=1
      ac dec 40 1 1e9
      set pov = $curplot
      alter vijo acmag=0
      alter iijo acmag=1
      ac dec 40 1 1e9
      let vye = {$pev}.v(oute)
      let vxe = {$pev}.v(inme)
      let iye = {$pei}.i(vije)
      let ixe = {$pei}.i(vixe)
      let vyo = {$pov}.v(outo)
      let vxo = {$pov}.v(inmo)
      let iyo = i(vijo)
      let ixo = i(vixo)
      wrdata loop_{$lvl}_{$k}.dat vye vxe iye ixe vyo vxo iyo ixo
    end
    if $nlv = 0
      set lvls = "$lvl"
    else
      set lvls = "$lvls,$lvl"
    end
    set nlv = 1
  end
end
* the configurations' loads in Cu (buffer E, buffer O), the levels written, and the refresh's state
set le = ""
set lo = ""
foreach k $cfgs
  let ce = tapcu[cfge[$k] - 1]
  let co = tapcu[cfgo[$k] - 1]
  if $k = 0
    set le = "$&ce"
    set lo = "$&co"
  else
    set le = "$le,$&ce"
    set lo = "$lo,$&co"
  end
end
echo "meta configs $#cfgs"
echo "meta loads_e $le"
echo "meta loads_o $lo"
echo "meta levels $lvls"
echo "meta refresh_failed $fail"
.endc
.end
