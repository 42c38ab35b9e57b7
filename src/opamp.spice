* opamp: PMOS-input folded-cascode first stage, class-AB PMOS/NMOS common-source second stage,
* Miller compensated. One cell with two sizings (bank buffer, summer).
*
* Stage 1: PMOS pair M1 (INP) / M2 (INM), n-well on the common source TAIL (no body effect; the
* gate-to-well capacitance is bootstrapped in the follower). Their drains fold at FR/FL into NMOS
* sinks MS4/MS3 (L = 2 um); NMOS cascodes MC4/MC3 carry the branch current up to a PMOS mirror MP3
* (diode side) / MP4, L = 2 um. N1 (MP4's drain) drives stage 2.
* Why folded: the sg13_lv NMOS keeps only gm/gds ~ 20..40 (V_A ~ 1..2 V); N1 sits at VDD - V_SG7
* (0.6..1.0 V over the corners), where the PMOS mirror (V_A ~ 13 V at L = 2 um) and the cascode keep
* their margins, and the summer and the followers keep >= 66 dB.
* The fold nodes follow the input: the cascodes' gate VCN is TAIL less the drop of a quarter unit
* (MBL) across RLS, so FR and FL sit a fixed V_GS + 0.07 V below TAIL and move with it. M1's drain
* then follows its gate, and its gate-drain overlap (~20 fF at 48 um, most of what the follower put
* on the bank bus) no longer takes charge from the slot: the follower's input capacitance fell from
* 27 to ~8 fF (AC at 1 MHz, tt; a read then takes 0.19..0.22 % of the slot-bus difference instead of
* 0.39 %, readloss bench). FR follows TAIL by ~0.75 (the cascode's body effect and the sinks' DIBL).
* Margins (operating points at inputs of 0.14 and 0.36 V, buffer sizing): sinks >= 0.09 V above
* their V_dsat at 0.14 V (tt, ss_cold, ff_hot); cascode MC4 >= 0.16 V at 0.36 V, ss_cold; M1 >= 0.1 V.
* Stage 2, class AB: M7 (PMOS, gate N1) and M6 (NMOS) push and pull. M6's gate G6 follows N1 through
* CAB (2 pF); a refresh switch MRF sets G6 to VB6, M6's bias (diode MB6 at M6's density), while RF
* is high, i.e. while the op-amp idles (the followers in S, the summer in R1..R3), so CAB holds N1's
* quiescent level less VB6, and M6 carries its quiescent current (n2 units) when RF opens. While RF is
* low the stage pushes and pulls with gm7 + ~0.8 gm6: twice the class-A stage's gm per uA, no slewing
* of the falling output on M6's fixed current, and no bias line on M6's gate (VB6's slow recovery
* through M6's C_gd and the bias devices' noise that reached the output through it are gone).
* M6 at gm/Id ~ 19, V_dsat < 0.1 V: a follower output at 0.14 V keeps it saturated (DR-1).
* Compensation: Cc (cap_cmim) in series with MZ, a PMOS in triode from N1. MZ's gate comes from a
* replica of stage 2: diode M9 at M7's density (its drain sits where N1 sits) over diode M10 (MZ's
* replica), sunk by MN11 at M6's density; so MZ's overdrive equals M10's and Rz follows 1/gm of the
* stage-2 replica in both modes (DR-4).
*
* Current: every PMOS source is a unit of the bias cell's PMOS diode (unit: 12 um / 1 um, 10 uA at
* HS = 1, 1.25 uA at HS = 0); NMOS currents are mirrored from quarter units (2.5 uA) into diodes whose
* finger width equals their mirror's (the kit's PSP model sets current per finger).
*   n1: tail, in units; nf: branch current of the folded stage (mirror and cascodes), in units;
*   n2: stage 2's quiescent current, in units. The sinks carry n1/2 + nf units each.
* Fingers stay <= 10 um wide: in this kit's PSP model a single finger much wider than ~15 um conducts
* far less than its width says (a 40 um finger in triode gave 1/6 of a 10 um one; simulated at tt).
* Sizing parameters: wi/li/ngi input pair; l5 the tail's L; wc/lc compensation capacitor
* (1.5 fF/um^2); wcs/lcs the slow-mode section of it; nz nulling MOS fingers (5 um / lz); w10 its
* replica; wsn sink W per quarter unit (L = 2 um); w7f M7 W per unit; w6f/l6 M6 W per unit and L;
* nb6 units through VB6's diode; lls the fold-follow resistor's length; wab CAB's side.
* SLOW: high in slow mode (the top drives it with HS_N); it joins the slow-mode section of Cc.
* Defaults: the bank buffer (n1 = 12, nf = 1, n2 = 8: ~0.24 mA at tt fast with its bias branches;
* Cc = 3.5 pF, 4.5 pF in slow mode, nz = 6: unity gain 14.5..32 MHz fast and 3.4..8.9 MHz slow at the
* 7 Cu tap over the corners, ac_buf). The summer passes its own sizing, with SLOW on VSS, see
* summer.spice.
* Junction areas: fingers of W/ng, 0.34 um diffusion beside each finger, as in tg.spice.
.subckt opamp INP INM OUT VBP VDD VSS RF SLOW
+ wi=48u li=1u ngi=6 n1=12 nf=1 n2=8 wc=48.6u lc=48.6u wcs=25.82u lcs=25.82u nz=6 lz=0.5u w10=3u
+ wsn=2u w7f=24u w6f=15u l6=1u nb6=0.5 l5=2u lls=8u wab=36.5u
*
* ---- stage 1 -------------------------------------------------------------------------------
* M5: tail, n1 units (n1 x 12 um / 1 um at L = 1 um; here n1 x 24 um / 2 um, the same density):
* L = 2 um halves its output conductance, so TAIL follows the input closer (its C_gs and C_gb,
* ~0.38 pF in the buffer, bootstrapped to 99 % instead of 98.9 %); V_SD >= 0.25 V at 0.36 V, ss_cold
XM5 TAIL VBP VDD VDD sg13_lv_pmos w={n1*12u*l5/1u} l={l5} ng={2*n1}
+ ad={n1*12u*l5/1u*0.34u*(2*n1+1)/(4*n1)} as={n1*12u*l5/1u*0.34u*(2*n1+1)/(4*n1)}
+ pd={(6u*l5/1u+0.34u)*(2*n1+1)} ps={(6u*l5/1u+0.34u)*(2*n1+1)}
* M1/M2: input pair; W = 48 um (6 fingers of 8 um), L = 1 um in the buffer: gm/Id ~ 12; its 1/f
* (area) and gm set the follower's noise, its gate-drain overlap the bus capacitance (above)
XM1 FR INP TAIL TAIL sg13_lv_pmos w={wi} l={li} ng={ngi}
+ ad={wi*0.34u*(ngi+1)/(2*ngi)} as={wi*0.34u*(ngi+1)/(2*ngi)}
+ pd={(wi/ngi+0.34u)*(ngi+1)} ps={(wi/ngi+0.34u)*(ngi+1)}
XM2 FL INM TAIL TAIL sg13_lv_pmos w={wi} l={li} ng={ngi}
+ ad={wi*0.34u*(ngi+1)/(2*ngi)} as={wi*0.34u*(ngi+1)/(2*ngi)}
+ pd={(wi/ngi+0.34u)*(ngi+1)} ps={(wi/ngi+0.34u)*(ngi+1)}
* MS3/MS4: fold sinks, n1/2 + nf units each (4 (n1/2 + nf) quarter units of wsn / 2 um); L = 2 um for
* ro (the sink's ro sets the cascoded side's resistance); gm/Id ~ 13 (buffer), ~ 10 (summer): their
* noise current adds gm_s/gm1 to the input pair's
XMS3 FL VBN VSS VSS sg13_lv_nmos w={4*(n1/2+nf)*wsn} l=2u ng={4*(n1/2+nf)}
+ ad={wsn*0.34u*(4*(n1/2+nf)+1)/2} as={wsn*0.34u*(4*(n1/2+nf)+1)/2}
+ pd={(wsn+0.34u)*(4*(n1/2+nf)+1)} ps={(wsn+0.34u)*(4*(n1/2+nf)+1)}
XMS4 FR VBN VSS VSS sg13_lv_nmos w={4*(n1/2+nf)*wsn} l=2u ng={4*(n1/2+nf)}
+ ad={wsn*0.34u*(4*(n1/2+nf)+1)/2} as={wsn*0.34u*(4*(n1/2+nf)+1)/2}
+ pd={(wsn+0.34u)*(4*(n1/2+nf)+1)} ps={(wsn+0.34u)*(4*(n1/2+nf)+1)}
* MC3/MC4: NMOS cascodes, nf units at gm/Id ~ 20 (4 um / 1 um per quarter unit); L = 1 um: gm/gds ~ 30
* at V_DS ~ 0.4 V; gates on VCN
XMC3 DL VCN FL VSS sg13_lv_nmos w={nf*16u} l=1u ng={4*nf}
+ ad={4u*0.34u*(4*nf+1)/2} as={4u*0.34u*(4*nf+1)/2}
+ pd={(4u+0.34u)*(4*nf+1)} ps={(4u+0.34u)*(4*nf+1)}
XMC4 N1 VCN FR VSS sg13_lv_nmos w={nf*16u} l=1u ng={4*nf}
+ ad={4u*0.34u*(4*nf+1)/2} as={4u*0.34u*(4*nf+1)/2}
+ pd={(4u+0.34u)*(4*nf+1)} ps={(4u+0.34u)*(4*nf+1)}
* MP3/MP4: PMOS mirror, nf units of 24 um / 2 um (gm/Id ~ 12, V_A ~ 13 V: ~ 1.3 Mohm at 10 uA);
* MP4's V_SD is V_SG7 (0.35..0.5 V)
XMP3 DL DL VDD VDD sg13_lv_pmos w={nf*24u} l=2u ng={2*nf}
+ ad={nf*24u*0.34u*(2*nf+1)/(4*nf)} as={nf*24u*0.34u*(2*nf+1)/(4*nf)}
+ pd={(12u+0.34u)*(2*nf+1)} ps={(12u+0.34u)*(2*nf+1)}
XMP4 N1 DL VDD VDD sg13_lv_pmos w={nf*24u} l=2u ng={2*nf}
+ ad={nf*24u*0.34u*(2*nf+1)/(4*nf)} as={nf*24u*0.34u*(2*nf+1)/(4*nf)}
+ pd={(12u+0.34u)*(2*nf+1)} ps={(12u+0.34u)*(2*nf+1)}
* sink bias: a quarter unit (MB1) into diode MBS at the sinks' density
XMB1 VBN VBP VDD VDD sg13_lv_pmos w=3u l=1u ng=1
+ ad={3u*0.34u} as={3u*0.34u} pd={2*(3u+0.34u)} ps={2*(3u+0.34u)}
XMBS VBN VBN VSS VSS sg13_lv_nmos w={wsn} l=2u ng=1
+ ad={wsn*0.34u} as={wsn*0.34u} pd={2*(wsn+0.34u)} ps={2*(wsn+0.34u)}
* fold-follow bias: VCN = TAIL - 2.5 uA x RLS (rhigh 0.5 um x 8 um, ~26 kohm at tt: 0.07 V at tt,
* 0.09 V at ss_cold, 0.06 V at ff_hot), sunk by MBL, a quarter unit at the sinks' density; the
* quarter unit comes out of the tail (the pair keeps n1 units less 2.5 uA). VCN's noise and any
* error in it are common to both cascodes
XRLS TAIL VCN VSS rhigh w=0.5u l={lls}
XMBL VCN VBN VSS VSS sg13_lv_nmos w={wsn} l=2u ng=1
+ ad={wsn*0.34u} as={wsn*0.34u} pd={2*(wsn+0.34u)} ps={2*(wsn+0.34u)}
*
* ---- stage 2 -------------------------------------------------------------------------------
* M7: PMOS common source, w7f per unit, L = 1 um: gm/Id ~ 15 (V_SG 0.35..0.5 V over the corners)
XM7 OUT N1 VDD VDD sg13_lv_pmos w={n2*w7f} l=1u ng={4*n2}
+ ad={w7f/4*0.34u*(4*n2+1)/2} as={w7f/4*0.34u*(4*n2+1)/2}
+ pd={(w7f/4+0.34u)*(4*n2+1)} ps={(w7f/4+0.34u)*(4*n2+1)}
* M6: NMOS pull-down, n2 units quiescent, w6f per unit at L = 1 um (gm/Id ~ 19, V_dsat < 0.1 V,
* DR-1); L = 1 um rather than 2 keeps its gate (~0.5 pF in the buffer) small against CAB, so G6
* follows N1 by ~0.8
XM6 OUT G6 VSS VSS sg13_lv_nmos w={n2*w6f} l={l6} ng={4*n2}
+ ad={w6f/4*0.34u*(4*n2+1)/2} as={w6f/4*0.34u*(4*n2+1)/2}
+ pd={(w6f/4+0.34u)*(4*n2+1)} ps={(w6f/4+0.34u)*(4*n2+1)}
* CAB: 2 pF cap_cmim, top plate (PLUS) on the floating gate G6, bottom plate on N1 with its ~12 fF
* to substrate (estimate, as the array's plates)
XCAB G6 N1 cap_cmim w={wab} l={wab}
CABP N1 VSS {6f*wab*wab/666.7p}
* MRF: refresh switch, 1 um NMOS (G6 and VB6 sit at 0.17..0.35 V: ~0.8 V of drive; ~5 kohm with
* 2.5 pF, 13 ns, against a refresh of 15 ticks); its injection when RF opens (~0.5 fC on 2.5 pF,
* 0.2 mV) moves M6's quiescent current by ~0.2 %
XMRF G6 RF VB6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
* VB6: diode MB6 at M6's density, nb6 units from VBP (1 unit: 10 uA fast). It now loads only the
* refresh, not M6 in operation (class A needed 2 units for VB6's recovery, failure note F8)
XMB2 VB6 VBP VDD VDD sg13_lv_pmos w={nb6*12u} l=1u ng={2*nb6}
+ ad={nb6*12u*0.34u*(2*nb6+1)/(4*nb6)} as={nb6*12u*0.34u*(2*nb6+1)/(4*nb6)}
+ pd={(6u+0.34u)*(2*nb6+1)} ps={(6u+0.34u)*(2*nb6+1)}
XMB6 VB6 VB6 VSS VSS sg13_lv_nmos w={nb6*w6f} l={l6} ng={4*nb6}
+ ad={nb6*w6f*0.34u*(4*nb6+1)/(8*nb6)} as={nb6*w6f*0.34u*(4*nb6+1)/(8*nb6)}
+ pd={(w6f/4+0.34u)*(4*nb6+1)} ps={(w6f/4+0.34u)*(4*nb6+1)}
*
* ---- compensation --------------------------------------------------------------------------
* replica: a quarter unit (2.5 uA fast) through M9 (M7's density: NR sits where N1 sits), M10 (MZ's
* replica, diode) and MN11 (M6's density)
XM9 NR NR VDD VDD sg13_lv_pmos w={w7f/4} l=1u ng=1
+ ad={w7f/4*0.34u} as={w7f/4*0.34u} pd={2*(w7f/4+0.34u)} ps={2*(w7f/4+0.34u)}
XM10 VGZ VGZ NR NR sg13_lv_pmos w={w10} l={lz} ng=1
+ ad={w10*0.34u} as={w10*0.34u} pd={2*(w10+0.34u)} ps={2*(w10+0.34u)}
XMN11 VGZ VB6 VSS VSS sg13_lv_nmos w={w6f/4} l={l6} ng=1
+ ad={w6f/4*0.34u} as={w6f/4*0.34u} pd={2*(w6f/4+0.34u)} ps={2*(w6f/4+0.34u)}
* MZ: nulling PMOS in triode (no DC current), n-well on its N1 side like M10's on its source. With
* Rz above 1/gm2 its zero, 1/(Cc (Rz - 1/gm2)), sits near the output pole of the 7 Cu tap, gm2/C_L,
* and takes its phase back; with no section on the output (a tap of magnitude 0: the tap node, the
* mux and the input pair's gate) that pole is far out and the zero only lifts the loop gain, to gm1
* (Rz - 1/gm2) above it, into the fold and mirror poles. MZ runs in weak inversion in slow mode,
* where Rz follows the stage-2 current that the output level sets (M6's V_DS: +33 % from 0.14 to
* 0.36 V at ss_cold, operating points) instead of its inverse: nz = 5 left the bare tap 49.5 deg at
* 0.36 V, ss_cold, slow (gain margin 4.9 dB, crossover 32 MHz). nz = 6 holds a bare tap at >= 80.9
* deg at every corner and mode; the 7 Cu tap, whose zero then sits a little above its pole, takes
* its margin back from Cc (below). nz = 3 had left a slow tail in the read (2.5 % unfinished at
* ss_hot).
XMZ NZ VGZ N1 N1 sg13_lv_pmos w={nz*5u} l={lz} ng={nz}
+ ad={5u*0.34u*(nz+1)/2} as={5u*0.34u*(nz+1)/2} pd={(5u+0.34u)*(nz+1)} ps={(5u+0.34u)*(nz+1)}
* Cc: cap_cmim (buffer 3.5 pF), top plate (PLUS) on NZ, bottom plate on OUT (its parasitic to
* substrate on the low-impedance node). 3.5 pF holds the 7 Cu tap at >= 60.6 deg fast over the
* supply and temperature crossings (ac_buf, make records-buf); more costs the fast read's linearity
* at ss_cold (thd at ss_cold, scratch runs with nz = 6: 3.0 pF -74.0, 3.54 pF -72.7, 3.6 pF -71.7,
* 3.8 pF -68.5 dBc)
XCC NZ OUT cap_cmim w={wc} l={lc}
* Slow-mode section: 1 pF more (CCS) in parallel with Cc, joined to OUT by MSL while SLOW is high.
* In slow mode every current is an eighth and the mirror's pole (MP3/MP4, by hand ~4.5 MHz at
* ff_hot) sits near the crossover: with 3.5 pF the 7 Cu tap kept 55.0 deg at ff, 1.32 V, -40 C
* (scratch runs), with 4.5 pF >= 64.9 deg at every crossing (make records-buf); the slow read (8
* ticks of 100 ns) has the time. MSL (2 um NMOS on OUT, 0.14..0.36 V: ~1 kohm by hand, against
* CCS's ~16 kohm at 10 MHz) keeps its junctions on the low-impedance node; off, CCS hangs from NZ
* through its bottom plate's ~6 fF (CCSP).
XCCS NZ CSX cap_cmim w={wcs} l={lcs}
CCSP CSX VSS {6f*wcs*lcs/666.7p}
XMSL CSX SLOW OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
.ends opamp
