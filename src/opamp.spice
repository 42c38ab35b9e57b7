* opamp: PMOS-input two-stage Miller op-amp, one cell with two sizings (bank buffer, summer).
*
* Stage 1: PMOS pair M1 (INP) / M2 (INM), n-well on the common source (no body effect, and the
* gate-to-well capacitance is bootstrapped in the follower); NMOS mirror load M3/M4 with low-voltage
* cascodes M3C/M4C (the sg13_lv NMOS keeps only 15..30 of intrinsic gain at 0.15..0.3 V, so the
* uncascoded mirror would hold stage 1 near 26 dB). Node N1 (M1's drain) drives stage 2.
* Stage 2: NMOS common source M6 at gm/Id ~ 19 (V_dsat < 0.1 V, so a follower output at 0.14 V keeps
* M6 saturated), its own PMOS current source M7. Limit of this topology: N1 = V_GS6 is only
* 0.17..0.28 V (ff_hot..tt), which leaves the cascoded mirror little room at hot corners.
* Compensation: Cc (cap_cmim, top plate on the nulling device side) in series with MZ, an NMOS in
* triode. MZ's gate comes from VBP through a replica of stage 2: M11 (PMOS source) feeds diode M10
* stacked on diode M9, M9 at M6's current density, so MZ's source (N1, at V_GS6) sits where M10's source
* sits and MZ's overdrive equals M10's. Rz then follows 1/gm of the stage-2 replica in both modes.
*
* Current: all PMOS sources are units of the bias cell's PMOS diode (unit: 12 um / 1 um,
* 10 uA at HS = 1, 1.25 uA at HS = 0).
*   n1: stage-1 tail, in units; n2: stage 2, in units (class A).
* Sizing parameters: wi/li/ngi input pair; wc/lc compensation capacitor (1.5 fF/um^2);
* wz/lz nulling MOS; w6f/l6: M6 width per unit and length; wb/nb: MB1 of the cascode bias.
* Defaults: the bank buffer (n1 = 8, n2 = 12: 200 uA nominal, ~210 uA with the bias branches;
* Cc = 5 pF; follower unity-gain ~15 MHz with the 7 pF tap at tt). The summer passes its own sizing
* (n1 = 28, n2 = 25, Cc = 12 pF, wider input pair), see summer.spice.
* Junction areas: fingers of W/ng, 0.34 um diffusion beside each finger, as in tg.spice.
.subckt opamp INP INM OUT VBP VDD VSS
+ wi=80u li=1u ngi=8 n1=8 n2=12 wc=57.7u lc=57.7u wz=16u lz=0.5u w6f=30u l6=2u wb=125u nb=16
*
* ---- stage 1 -------------------------------------------------------------------------------
* M5: tail, n1 units (n1 x 12 um / 1 um), V_SD >= 0.35 V at an input of 0.36 V, ss_cold
XM5 TAIL VBP VDD VDD sg13_lv_pmos w={n1*12u} l=1u ng={2*n1}
+ ad={n1*12u*0.34u*(2*n1+1)/(4*n1)} as={n1*12u*0.34u*(2*n1+1)/(4*n1)}
+ pd={(6u+0.34u)*(2*n1+1)} ps={(6u+0.34u)*(2*n1+1)}
* M1/M2: input pair, gm/Id ~ 13; L = 1 um for gm1*ro1 (stage 1 is limited by M1's ro once the load is
* cascoded); W = 80 um in the buffer: M1's C_gd (~0.3 fF/um) loads the bank bus (read loss, DR-6)
XM1 N1 INP TAIL TAIL sg13_lv_pmos w={wi} l={li} ng={ngi}
+ ad={wi*0.34u*(ngi+1)/(2*ngi)} as={wi*0.34u*(ngi+1)/(2*ngi)}
+ pd={(wi/ngi+0.34u)*(ngi+1)} ps={(wi/ngi+0.34u)*(ngi+1)}
XM2 D2 INM TAIL TAIL sg13_lv_pmos w={wi} l={li} ng={ngi}
+ ad={wi*0.34u*(ngi+1)/(2*ngi)} as={wi*0.34u*(ngi+1)/(2*ngi)}
+ pd={(wi/ngi+0.34u)*(ngi+1)} ps={(wi/ngi+0.34u)*(ngi+1)}
* M3C/M4C: cascodes, L = 0.5 um, twice the squares of M3/M4 (low overdrive); gates on VCN
XM3C D2 VCN S3 VSS sg13_lv_nmos w={n1*7.5u} l=0.5u ng={n1}
+ ad={n1*7.5u*0.34u*(n1+1)/(2*n1)} as={n1*7.5u*0.34u*(n1+1)/(2*n1)}
+ pd={(7.5u+0.34u)*(n1+1)} ps={(7.5u+0.34u)*(n1+1)}
XM4C N1 VCN S4 VSS sg13_lv_nmos w={n1*7.5u} l=0.5u ng={n1}
+ ad={n1*7.5u*0.34u*(n1+1)/(2*n1)} as={n1*7.5u*0.34u*(n1+1)/(2*n1)}
+ pd={(7.5u+0.34u)*(n1+1)} ps={(7.5u+0.34u)*(n1+1)}
* M3/M4: mirror, L = 1 um, gm/Id ~ 20 (V_GS ~ 0.24 V at tt); gate on the diode side's cascode drain
XM3 S3 D2 VSS VSS sg13_lv_nmos w={n1*7.5u} l=1u ng={n1}
+ ad={n1*7.5u*0.34u*(n1+1)/(2*n1)} as={n1*7.5u*0.34u*(n1+1)/(2*n1)}
+ pd={(7.5u+0.34u)*(n1+1)} ps={(7.5u+0.34u)*(n1+1)}
XM4 S4 D2 VSS VSS sg13_lv_nmos w={n1*7.5u} l=1u ng={n1}
+ ad={n1*7.5u*0.34u*(n1+1)/(2*n1)} as={n1*7.5u*0.34u*(n1+1)/(2*n1)}
+ pd={(7.5u+0.34u)*(n1+1)} ps={(7.5u+0.34u)*(n1+1)}
* cascode bias, tracking N1: a quarter unit (2.5 uA fast) through MB2 (M3C/M4C's density) stacked on
* MB1 (L of M6, wb wide: ~1/20 of M6's density, V_GS ~ 0.1 V below V_GS6). So S3/S4 sit ~0.1 V
* (about 4 kT/q, PTAT like the weak-inversion V_dsat) below N1 = V_GS6 at every corner.
XM8 VCN VBP VDD VDD sg13_lv_pmos w=3u l=1u ng=1
+ ad={3u*0.34u} as={3u*0.34u} pd={2*(3u+0.34u)} ps={2*(3u+0.34u)}
XMB2 VCN VCN NB VSS sg13_lv_nmos w=3.1u l=0.5u ng=1
+ ad={3.1u*0.34u} as={3.1u*0.34u} pd={2*(3.1u+0.34u)} ps={2*(3.1u+0.34u)}
XMB1 NB NB VSS VSS sg13_lv_nmos w={wb} l={l6} ng={nb}
+ ad={wb*0.34u*(nb+1)/(2*nb)} as={wb*0.34u*(nb+1)/(2*nb)}
+ pd={(wb/nb+0.34u)*(nb+1)} ps={(wb/nb+0.34u)*(nb+1)}
*
* ---- stage 2 -------------------------------------------------------------------------------
* M6: NMOS common source, L = 2 um (ro at V_DS = 0.14 V), w6f per unit: gm/Id ~ 19, V_dsat < 0.1 V
XM6 OUT N1 VSS VSS sg13_lv_nmos w={n2*w6f} l={l6} ng={2*n2}
+ ad={n2*w6f*0.34u*(2*n2+1)/(4*n2)} as={n2*w6f*0.34u*(2*n2+1)/(4*n2)}
+ pd={(w6f/2+0.34u)*(2*n2+1)} ps={(w6f/2+0.34u)*(2*n2+1)}
* M7: stage-2 source, n2 units (class A)
XM7 OUT VBP VDD VDD sg13_lv_pmos w={n2*12u} l=1u ng={2*n2}
+ ad={n2*12u*0.34u*(2*n2+1)/(4*n2)} as={n2*12u*0.34u*(2*n2+1)/(4*n2)}
+ pd={(6u+0.34u)*(2*n2+1)} ps={(6u+0.34u)*(2*n2+1)}
*
* ---- compensation --------------------------------------------------------------------------
* replica: half a unit (5 uA fast) through M10 (replica of MZ's overdrive) and M9 (M6's density)
XM11 VGZ VBP VDD VDD sg13_lv_pmos w=6u l=1u ng=1
+ ad={6u*0.34u} as={6u*0.34u} pd={2*(6u+0.34u)} ps={2*(6u+0.34u)}
XM10 VGZ VGZ NR VSS sg13_lv_nmos w=1u l={lz} ng=1
+ ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XM9 NR NR VSS VSS sg13_lv_nmos w={w6f/2} l={l6} ng=1
+ ad={w6f/2*0.34u} as={w6f/2*0.34u} pd={2*(w6f/2+0.34u)} ps={2*(w6f/2+0.34u)}
* MZ: nulling MOS in triode (no DC current); wz sets Rz (buffer: 16 um, ~0.6 kohm at tt fast, zero
* in the left half-plane near the crossover; from simulated phase margin)
XMZ N1 VGZ NZ VSS sg13_lv_nmos w={wz} l={lz} ng=1
+ ad={wz*0.34u} as={wz*0.34u} pd={2*(wz+0.34u)} ps={2*(wz+0.34u)}
* Cc: cap_cmim, top plate (PLUS) on NZ, bottom plate on OUT (its parasitic to substrate on the
* low-impedance node)
XCC NZ OUT cap_cmim w={wc} l={lc}
.ends opamp
