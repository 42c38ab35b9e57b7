arr_ratio: each section's charge-moving capacitance in the coefficient array (row arr_ratio)
* The array alone (the extracted netlist where signoff supplies it), its switches set by DC gate
* levels, one 100 kHz AC point a setting (the switches' R x C is a few ns, so the imaginary part of
* a current is its capacitance to 1e-5). Every port is held through 50 ohm: VCM, VIN, BE, BO at VCM,
* SUMN at VCM as the summer's virtual ground, X at VCM and Y at VOCM. Idle: every section off
* (AV and BV on), every tap node on BO through its mux (MO), so that a tap node that is not driven
* sits at AC ground. For tap section s (tap k, driven from VIN for k = 0, else from BE through ME_k):
*   positive path. In the filter, BV opens, then AV brings A from the sample back to VCM while B
*   floats and SUMN is held by the summer's parking loop, then BS joins B to SUMN. What reaches
*   CF is C(A, B) less the charge that B's swing pushed into SUMN's coupling meanwhile (which
*   the parking capacitor took); A's own coupling to SUMN carries nothing. Settings, A driven
*   (AT on, AV off) or held (AT off, AV on), B on SUMN (BS on) or on VCM (BV on):
*     p1: A driven, B on SUMN      C_SUMN = C(A,S) + C(A,B) + C(T,S) + C(T,B)
*     p2: A held,   B on SUMN      C_SUMN = C(T,S) + C(T,B)
*     p4: A driven, B on VCM       C_SUMN = C(A,S) + C(T,S)
*     n2: A held,   B on VCM       C_SUMN = C(T,S)            (from the negative path below)
*     C(A,B) = (p1 - p2) - (p4 - n2s); floating, B swings by C(A,B) / C_B of A's step, C_B its
*     whole capacitance (n1 - n2 below), so C_pos = C(A,B) (1 - C(B,S) / C_B). (No setting lets
*     B float: ngspice would find no operating point for it.)
*   negative path, as a negative read then S: B on the tap node (BT on), A on VCM, then B to SUMN:
*     n1: BT on, BV off; n2: BT off, BV on; B's whole capacitance is C_drive(n1) - C_drive(n2),
*     of which C_SUMN(n1) - C_SUMN(n2) couples to SUMN and moves no charge in S:
*     C_neg = [C_drive(n1) - C_drive(n2)] - [C_SUMN(n1) - C_SUMN(n2)]
*     It counts BT's on-state channel (about W L Cox, some 1 fF a unit), which S does not have,
*     and misses the tap node's coupling to B (B follows the tap node in n1), about as much.
*   CF section j: Y_j driven, X_j held: C = C_X(j) + C_SUMN (in S Y moves with the output, X
*   and SUMN are one node).
* C_x = Im(I_x) / (2 pi f), each echoed as a meta line; benches/post/arr_ratio_post.py makes the
* figures: C_unit, the mean unit capacitance of all 64 units from the positive paths and CF, and
* ratio_err_pct = max over sections and paths of |C / C_unit - n| / 15 x 100 (15 Cu: the default
* programme's coefficient sum), with each section's plate-B parasitic (C_neg - C_pos) / C_pos.
.param vcm=0.25 vocm=0.6
.csparam vg={vdd}
.csparam fm=100e3
XARR VIN BE BO VCM SUMN X0 X1 X2 X3 Y0 Y1 Y2 Y3 0 g_at00 g_av00 g_bv00 g_bt00 g_bs00 g_at01 g_av01
+ g_bv01 g_bt01 g_bs01 g_at02 g_av02 g_bv02 g_bt02 g_bs02 g_at10 g_av10 g_bv10 g_bt10 g_bs10 g_at11
+ g_av11 g_bv11 g_bt11 g_bs11 g_at12 g_av12 g_bv12 g_bt12 g_bs12 g_at20 g_av20 g_bv20 g_bt20 g_bs20
+ g_at21 g_av21 g_bv21 g_bt21 g_bs21 g_at22 g_av22 g_bv22 g_bt22 g_bs22 g_at30 g_av30 g_bv30 g_bt30
+ g_bs30 g_at31 g_av31 g_bv31 g_bt31 g_bs31 g_at32 g_av32 g_bv32 g_bt32 g_bs32 g_at40 g_av40 g_bv40
+ g_bt40 g_bs40 g_at41 g_av41 g_bv41 g_bt41 g_bs41 g_at42 g_av42 g_bv42 g_bt42 g_bs42 g_at50 g_av50
+ g_bv50 g_bt50 g_bs50 g_at51 g_av51 g_bv51 g_bt51 g_bs51 g_at52 g_av52 g_bv52 g_bt52 g_bs52 g_at60
+ g_av60 g_bv60 g_bt60 g_bs60 g_at61 g_av61 g_bv61 g_bt61 g_bs61 g_at62 g_av62 g_bv62 g_bt62 g_bs62
+ g_me1 g_mo1 g_me2 g_mo2 g_me3 g_mo3 g_me4 g_mo4 g_me5 g_mo5 g_me6 g_mo6 coefarray
* the bench's sources, each through 50 ohm
vvin vin_s 0 dc {vcm} ac 0
rvin vin_s VIN 50
vbe be_s 0 dc {vcm} ac 0
rbe be_s BE 50
vbo bo_s 0 dc {vcm} ac 0
rbo bo_s BO 50
vvcm vcm_s 0 dc {vcm} ac 0
rvcm vcm_s VCM 50
vsumn sumn_s 0 dc {vcm} ac 0
rsumn sumn_s SUMN 50
vx0 x0_s 0 dc {vcm} ac 0
rx0 x0_s X0 50
vx1 x1_s 0 dc {vcm} ac 0
rx1 x1_s X1 50
vx2 x2_s 0 dc {vcm} ac 0
rx2 x2_s X2 50
vx3 x3_s 0 dc {vcm} ac 0
rx3 x3_s X3 50
vy0 y0_s 0 dc {vocm} ac 0
ry0 y0_s Y0 50
vy1 y1_s 0 dc {vocm} ac 0
ry1 y1_s Y1 50
vy2 y2_s 0 dc {vocm} ac 0
ry2 y2_s Y2 50
vy3 y3_s 0 dc {vocm} ac 0
ry3 y3_s Y3 50
* the gates, idle low (set in .control)
vg_at00 g_at00 0 dc 0
vg_av00 g_av00 0 dc 0
vg_bv00 g_bv00 0 dc 0
vg_bt00 g_bt00 0 dc 0
vg_bs00 g_bs00 0 dc 0
vg_at01 g_at01 0 dc 0
vg_av01 g_av01 0 dc 0
vg_bv01 g_bv01 0 dc 0
vg_bt01 g_bt01 0 dc 0
vg_bs01 g_bs01 0 dc 0
vg_at02 g_at02 0 dc 0
vg_av02 g_av02 0 dc 0
vg_bv02 g_bv02 0 dc 0
vg_bt02 g_bt02 0 dc 0
vg_bs02 g_bs02 0 dc 0
vg_at10 g_at10 0 dc 0
vg_av10 g_av10 0 dc 0
vg_bv10 g_bv10 0 dc 0
vg_bt10 g_bt10 0 dc 0
vg_bs10 g_bs10 0 dc 0
vg_at11 g_at11 0 dc 0
vg_av11 g_av11 0 dc 0
vg_bv11 g_bv11 0 dc 0
vg_bt11 g_bt11 0 dc 0
vg_bs11 g_bs11 0 dc 0
vg_at12 g_at12 0 dc 0
vg_av12 g_av12 0 dc 0
vg_bv12 g_bv12 0 dc 0
vg_bt12 g_bt12 0 dc 0
vg_bs12 g_bs12 0 dc 0
vg_at20 g_at20 0 dc 0
vg_av20 g_av20 0 dc 0
vg_bv20 g_bv20 0 dc 0
vg_bt20 g_bt20 0 dc 0
vg_bs20 g_bs20 0 dc 0
vg_at21 g_at21 0 dc 0
vg_av21 g_av21 0 dc 0
vg_bv21 g_bv21 0 dc 0
vg_bt21 g_bt21 0 dc 0
vg_bs21 g_bs21 0 dc 0
vg_at22 g_at22 0 dc 0
vg_av22 g_av22 0 dc 0
vg_bv22 g_bv22 0 dc 0
vg_bt22 g_bt22 0 dc 0
vg_bs22 g_bs22 0 dc 0
vg_at30 g_at30 0 dc 0
vg_av30 g_av30 0 dc 0
vg_bv30 g_bv30 0 dc 0
vg_bt30 g_bt30 0 dc 0
vg_bs30 g_bs30 0 dc 0
vg_at31 g_at31 0 dc 0
vg_av31 g_av31 0 dc 0
vg_bv31 g_bv31 0 dc 0
vg_bt31 g_bt31 0 dc 0
vg_bs31 g_bs31 0 dc 0
vg_at32 g_at32 0 dc 0
vg_av32 g_av32 0 dc 0
vg_bv32 g_bv32 0 dc 0
vg_bt32 g_bt32 0 dc 0
vg_bs32 g_bs32 0 dc 0
vg_at40 g_at40 0 dc 0
vg_av40 g_av40 0 dc 0
vg_bv40 g_bv40 0 dc 0
vg_bt40 g_bt40 0 dc 0
vg_bs40 g_bs40 0 dc 0
vg_at41 g_at41 0 dc 0
vg_av41 g_av41 0 dc 0
vg_bv41 g_bv41 0 dc 0
vg_bt41 g_bt41 0 dc 0
vg_bs41 g_bs41 0 dc 0
vg_at42 g_at42 0 dc 0
vg_av42 g_av42 0 dc 0
vg_bv42 g_bv42 0 dc 0
vg_bt42 g_bt42 0 dc 0
vg_bs42 g_bs42 0 dc 0
vg_at50 g_at50 0 dc 0
vg_av50 g_av50 0 dc 0
vg_bv50 g_bv50 0 dc 0
vg_bt50 g_bt50 0 dc 0
vg_bs50 g_bs50 0 dc 0
vg_at51 g_at51 0 dc 0
vg_av51 g_av51 0 dc 0
vg_bv51 g_bv51 0 dc 0
vg_bt51 g_bt51 0 dc 0
vg_bs51 g_bs51 0 dc 0
vg_at52 g_at52 0 dc 0
vg_av52 g_av52 0 dc 0
vg_bv52 g_bv52 0 dc 0
vg_bt52 g_bt52 0 dc 0
vg_bs52 g_bs52 0 dc 0
vg_at60 g_at60 0 dc 0
vg_av60 g_av60 0 dc 0
vg_bv60 g_bv60 0 dc 0
vg_bt60 g_bt60 0 dc 0
vg_bs60 g_bs60 0 dc 0
vg_at61 g_at61 0 dc 0
vg_av61 g_av61 0 dc 0
vg_bv61 g_bv61 0 dc 0
vg_bt61 g_bt61 0 dc 0
vg_bs61 g_bs61 0 dc 0
vg_at62 g_at62 0 dc 0
vg_av62 g_av62 0 dc 0
vg_bv62 g_bv62 0 dc 0
vg_bt62 g_bt62 0 dc 0
vg_bs62 g_bs62 0 dc 0
vg_me1 g_me1 0 dc 0
vg_mo1 g_mo1 0 dc 0
vg_me2 g_me2 0 dc 0
vg_mo2 g_mo2 0 dc 0
vg_me3 g_me3 0 dc 0
vg_mo3 g_mo3 0 dc 0
vg_me4 g_me4 0 dc 0
vg_mo4 g_mo4 0 dc 0
vg_me5 g_me5 0 dc 0
vg_mo5 g_mo5 0 dc 0
vg_me6 g_me6 0 dc 0
vg_mo6 g_mo6 0 dc 0
.control
* idle: every section off (AV, BV on), every tap node on BO (MO on)
foreach s 00 01 02 10 11 12 20 21 22 30 31 32 40 41 42 50 51 52 60 61 62
  alter vg_av$s dc = $&vg
  alter vg_bv$s dc = $&vg
end
foreach k 1 2 3 4 5 6
  alter vg_mo$k dc = $&vg
end
let w = 2*pi*fm
* tap 0's node is VIN; taps 1..6 are driven from BE through their mux (ME on, MO off)
foreach k 0 1 2 3 4 5 6
  if $k = 0
    alter @vvin[acmag] = 1
  else
    alter @vbe[acmag] = 1
    alter vg_mo$k dc = 0
    alter vg_me$k dc = $&vg
  end
  foreach i 0 1 2
    set s = "$k$i"
    alter vg_bs$s dc = $&vg
    alter vg_bv$s dc = 0
    alter vg_at$s dc = $&vg
    alter vg_av$s dc = 0
    ac lin 1 $&fm $&fm
    let c = imag(i(vsumn))/w
    echo "meta c_{$s}_p1 $&c"
    alter vg_at$s dc = 0
    alter vg_av$s dc = $&vg
    ac lin 1 $&fm $&fm
    let c = imag(i(vsumn))/w
    echo "meta c_{$s}_p2 $&c"
    alter vg_at$s dc = $&vg
    alter vg_av$s dc = 0
    alter vg_bs$s dc = 0
    alter vg_bv$s dc = $&vg
    ac lin 1 $&fm $&fm
    let c = imag(i(vsumn))/w
    echo "meta c_{$s}_p4 $&c"
    alter vg_at$s dc = 0
    alter vg_av$s dc = $&vg
    alter vg_bv$s dc = 0
    alter vg_bs$s dc = $&vg
    alter vg_bs$s dc = 0
    alter vg_bt$s dc = $&vg
    ac lin 1 $&fm $&fm
    let c = -imag(i(vvin) + i(vbe))/w
    echo "meta c_{$s}_n1 $&c"
    let c = imag(i(vsumn))/w
    echo "meta c_{$s}_n1s $&c"
    alter vg_bt$s dc = 0
    alter vg_bv$s dc = $&vg
    ac lin 1 $&fm $&fm
    let c = -imag(i(vvin) + i(vbe))/w
    echo "meta c_{$s}_n2 $&c"
    let c = imag(i(vsumn))/w
    echo "meta c_{$s}_n2s $&c"
  end
  if $k = 0
    alter @vvin[acmag] = 0
  else
    alter @vbe[acmag] = 0
    alter vg_me$k dc = 0
    alter vg_mo$k dc = $&vg
  end
end
* CF: Y_j driven, X_j held
foreach j 0 1 2 3
  alter vy$j ac = 1
  ac lin 1 $&fm $&fm
  let c = imag(i(vx$j) + i(vsumn))/w
  echo "meta c_f{$j} $&c"
  alter vy$j ac = 0
end
.endc
.end
