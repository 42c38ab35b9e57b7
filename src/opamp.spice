* opamp: PMOS-input folded-cascode first stage, PMOS common-source second stage, Miller compensated.
* One cell with two sizings (bank buffer, summer).
*
* Stage 1: PMOS pair M1 (INP) / M2 (INM), n-well on the common source (no body effect; the gate-to-
* well capacitance is bootstrapped in the follower). Their drains fold at FR/FL into NMOS sinks
* MS4/MS3 (single devices, L = 2 um); NMOS cascodes MC4/MC3 carry the branch current up to a PMOS
* mirror MP3 (diode side) / MP4, L = 2 um. N1 (MP4's drain) drives stage 2.
* Why this topology: the sg13_lv NMOS keeps only gm/gds ~ 20..40 (V_A ~ 1..2 V), and a stage-1 output
* at an NMOS V_GS (0.16..0.28 V over the corners) left no room for a cascoded NMOS load. Here N1 sits at
* VDD - V_SG7 (0.6..1.0 V over the corners): the PMOS mirror (V_A ~ 13 V at L = 2 um) and the NMOS
* cascode both keep 0.15 V or more of margin at every corner, and the fold nodes sit at the sinks' own
* V_GS (their bias is a stacked diode pair, MBS under MBC, at the sinks' and cascodes' densities), so the
* sinks stay saturated and the input device keeps >= 0.05 V of V_SD margin at an input of 0.14 V.
* Stage 2: PMOS common source M7 (its gate is N1), its current set by the NMOS sink M6 (class A).
* M6 at gm/Id ~ 19, V_dsat < 0.1 V: a follower output at 0.14 V keeps it saturated (DR-1).
* Compensation: Cc (cap_cmim) in series with MZ, a PMOS in triode from N1. MZ's gate comes from a
* replica of stage 2: diode M9 at M7's density (its drain sits where N1 sits) over diode M10 (MZ's
* replica), sunk by MN11 at M6's density; so MZ's overdrive equals M10's and Rz follows 1/gm of the
* stage-2 replica in both modes (DR-4).
*
* Current: every PMOS source is a unit of the bias cell's PMOS diode (unit: 12 um / 1 um, 10 uA at
* HS = 1, 1.25 uA at HS = 0); NMOS currents are mirrored from quarter units (3 um / 1 um, 2.5 uA) into
* diodes whose finger width equals their mirror's (the kit's PSP model sets current per finger).
*   n1: tail, in units; nf: branch current of the folded stage (mirror and cascodes), in units;
*   n2: stage 2, in units (class A). The sinks carry n1/2 + nf units each.
* Slewing: N1 slews with the sink current (n1/2 + nf units) into Cc in both directions; the output
* falls with M6's current into load + Cc and rises with M7 (not limited).
* Fingers stay <= 10 um wide: in this kit's PSP model a single finger much wider than ~15 um conducts
* far less than its width says (a 40 um finger in triode gave 1/6 of a 10 um one; simulated at tt).
* Sizing parameters: wi/li/ngi input pair; wc/lc compensation capacitor (1.5 fF/um^2); nz nulling MOS
* fingers (5 um / lz); w10 its replica; wsn sink W per quarter unit (L = 2 um); w7f M7 W per unit;
* w6f/l6 M6 W per unit and L; nb6 units through VB6's diode.
* Defaults: the bank buffer (n1 = 8, nf = 1, n2 = 12: 227..246 uA at inputs 0.14..0.36 V, tt, with
* 7.5 uA of bias branches; M6's current rises with V_DS, the NMOS V_A being ~1..2 V; Cc = 4 pF, nz = 6:
* crossover 15..22 MHz with the 1..7 pF taps at tt). The summer passes its own sizing, see summer.spice.
* Junction areas: fingers of W/ng, 0.34 um diffusion beside each finger, as in tg.spice.
.subckt opamp INP INM OUT VBP VDD VSS
+ wi=48u li=1u ngi=6 n1=8 nf=1 n2=12 wc=51.6u lc=51.6u nz=6 lz=0.5u w10=3u
+ wsn=2u w7f=24u w6f=30u l6=2u nb6=2
*
* ---- stage 1 -------------------------------------------------------------------------------
* M5: tail, n1 units (n1 x 12 um / 1 um), V_SD >= 0.35 V at an input of 0.36 V, ss_cold
XM5 TAIL VBP VDD VDD sg13_lv_pmos w={n1*12u} l=1u ng={2*n1}
+ ad={n1*12u*0.34u*(2*n1+1)/(4*n1)} as={n1*12u*0.34u*(2*n1+1)/(4*n1)}
+ pd={(6u+0.34u)*(2*n1+1)} ps={(6u+0.34u)*(2*n1+1)}
* M1/M2: input pair; W = 48 um (6 fingers of 8 um), L = 1 um in the buffer: M1's C_gd (~0.3 fF/um)
* loads the bank bus (read loss, DR-6), and its drain sits on the fixed fold node, so it is not
* bootstrapped; 80 um gave a bus of 60 fF (0.60 % a read at tt), 48 um gives 40 fF (0.40 %) for
* ~5 uVrms more of the filter's output noise at tt (the pair's 1/f and a lower gm/Id)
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
* fold bias: a quarter unit through MBC (cascode density) stacked on MBS (sink density): the fold nodes
* sit at the sinks' own V_GS (0.2..0.4 V over the corners, always >= their V_dsat)
XMB1 VCN VBP VDD VDD sg13_lv_pmos w=3u l=1u ng=1
+ ad={3u*0.34u} as={3u*0.34u} pd={2*(3u+0.34u)} ps={2*(3u+0.34u)}
XMBC VCN VCN VBN VSS sg13_lv_nmos w=4u l=1u ng=1
+ ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
XMBS VBN VBN VSS VSS sg13_lv_nmos w={wsn} l=2u ng=1
+ ad={wsn*0.34u} as={wsn*0.34u} pd={2*(wsn+0.34u)} ps={2*(wsn+0.34u)}
*
* ---- stage 2 -------------------------------------------------------------------------------
* M7: PMOS common source, w7f per unit, L = 1 um: gm/Id ~ 15 (V_SG 0.35..0.5 V over the corners)
XM7 OUT N1 VDD VDD sg13_lv_pmos w={n2*w7f} l=1u ng={4*n2}
+ ad={w7f/4*0.34u*(4*n2+1)/2} as={w7f/4*0.34u*(4*n2+1)/2}
+ pd={(w7f/4+0.34u)*(4*n2+1)} ps={(w7f/4+0.34u)*(4*n2+1)}
* M6: NMOS sink, n2 units, L = 2 um (ro at V_DS = 0.14 V), w6f per unit: gm/Id ~ 19, V_dsat < 0.1 V
* (DR-1); gate from diode MB6 at the same density
XM6 OUT VB6 VSS VSS sg13_lv_nmos w={n2*w6f} l={l6} ng={4*n2}
+ ad={w6f/4*0.34u*(4*n2+1)/2} as={w6f/4*0.34u*(4*n2+1)/2}
+ pd={(w6f/4+0.34u)*(4*n2+1)} ps={(w6f/4+0.34u)*(4*n2+1)}
* VB6's diode carries nb6 units (2: 20 uA fast): M6's gates are 5..9 pF (n2 x w6f at L = 2 um), and
* the output's swing kicks VB6 through M6's C_gd; from a quarter-unit diode (~13 kOhm) VB6 recovered
* with tau ~ 100 ns, a 1 mV overshoot that decayed through the summing phase (settle 269 ns at tt) and
* leaked one read into the next in the followers; at 2 units tau ~ 15 ns (settle 141 ns at tt)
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
* MZ: nulling PMOS in triode (no DC current), n-well on its N1 side like M10's on its source; nz
* sets Rz (buffer: 6 fingers, about 2 kohm at tt fast, scaled from a 20-finger DC test: 630 ohm): a
* left-half-plane zero near the crossover, chosen on simulated phase margin (nz = 20 gave 54 deg at
* ff_hot with Cc = 5 pF; nz = 6 with Cc = 4 pF gives 64 deg)
XMZ NZ VGZ N1 N1 sg13_lv_pmos w={nz*5u} l={lz} ng={nz}
+ ad={5u*0.34u*(nz+1)/2} as={5u*0.34u*(nz+1)/2} pd={(5u+0.34u)*(nz+1)} ps={(5u+0.34u)*(nz+1)}
* Cc: cap_cmim (buffer 4 pF: 5 pF left a 0.67 V first read in the readloss bench unsettled in 87.5 ns),
* top plate (PLUS) on NZ, bottom plate on OUT (its parasitic to substrate on the
* low-impedance node)
XCC NZ OUT cap_cmim w={wc} l={lc}
.ends opamp
