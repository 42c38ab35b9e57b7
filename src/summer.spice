* summer: the summer op-amp, the switches of the feedback capacitor CF, and the parking capacitor C_LS.
* CF's sections j = 0..3 (1, 2, 4, 8 Cu; the capacitors sit in the coefficient array) have plate X
* (top) toward the summing node and plate Y (bottom) toward the op-amp output:
*   XS_j: X_j <-> SUMN (NMOS), XV_j: X_j <-> VCM (NMOS), YO_j: Y_j <-> OUT (wide CMOS TG),
*   YV_j: Y_j <-> VOCM (TG).
* Outside S every section sits with X on VCM and Y on VOCM (kT/CF is its only reset noise); in S the
* enabled sections join the loop. C_LS parks the op-amp at ~VOCM while CF is away: during S it is
* precharged to VOCM - VCM (LSS: P1 <-> VOCM by TG, P2 <-> VCM by NMOS), during R1..R3 it closes the
* loop alone (LSR: P1 <-> OUT by TG, P2 <-> SUMN by NMOS), so S carries only the signal step.
* A resistive divider on C_LS's plates (RP1 across it, RP2 from P2 to VSS) gives that parking loop a
* DC path: whenever LSR is on (R1..R3, CF = 0, reset) VOUT settles at VCM (1 + RP1/RP2) ~ VOCM
* instead of integrating the summing node's leakage on C_LS alone. In S the divider hangs between
* VOCM and VCM through the LSS switches and touches neither SUMN nor OUT.
* Gate inputs active high, *_N active low, from kit cells. Switches scale with their section's
* weight, so every section's switch R times C is the same (X_j and Y_j of enabled sections stay
* equipotential).
* Op-amp: the summer sizing of the opamp cell (tail 46 units, folded branches 2 units, class-AB
* second stage of 8 units quiescent: ~630 uA at tt fast; Cc = 14 pF). Its class-AB gate is refreshed
* through RF while the summer idles (the top drives RF with LSR: R1..R3, and always with CF = 0).
.subckt summer SUMN OUT VCM VOCM VBP VDD VSS X0 X1 X2 X3 Y0 Y1 Y2 Y3
+ XS0 XV0 YO0 YO0_N YV0 YV0_N XS1 XV1 YO1 YO1_N YV1 YV1_N XS2 XV2 YO2 YO2_N YV2 YV2_N
+ XS3 XV3 YO3 YO3_N YV3 YV3_N LSS LSS_N LSR LSR_N RF
*
* summer op-amp: INP on VCM, INM on the summing node. Input pair 200 um / 0.5 um (SUMN's capacitance
* sets beta; 160 um before: the larger area cuts its 1/f); tail 48 units (46 now, for the power
* budget) and fold branches of 2 units for gm1 with Cc = 16 pF as first sized (14 pF now, below):
* the loop crossed over at 6.5 MHz (default programme, tt, ac_sum) as the class-A summer did
* with 36 units and 12 pF (where the full-scale step settled to 0.5 mV in 180.5 ns at ss_hot),
* and the summer's output noise (noise bench, tt fast) fell from 120 to
* 95 uVrms: with class AB the bias line no longer reaches M6's gate (VB6, its diode and the bias
* cell had made ~68 uVrms of it), and 1.33 x gm1 with 1.33 x Cc lowers the rest. 12 pF with 36 units
* and class AB: 104 uV; 8 pF: 119 uV (faster, 9.9 MHz); pair at L = 1 um: 123 uV (slower).
* Sinks at gm/Id ~ 10 (wsn = 1 um) for their noise. Stage 2: n2 = 8 units quiescent (class AB; 18 in
* class A, where M6's fixed current limited the falling output), M6 at 15 um / 1 um per unit as the
* cell's default; tail at L = 1 um (l5: the summer's input does not move, so the longer tail that
* bootstraps the followers' input would only add gate area on VBP); nz = 42 kept from the class-A
* summer: phase margin 73..80 degrees over the output range at tt (ac_sum).
* Cc = 14 pF (96.6 um square), down from 16 pF: with the drawn array's wiring on SUMN the
* full-scale step at ss_hot settled in 206.4 ns against 193.75 (settle, extracted array); 14 pF
* gave 178.3 ns there (settle, ss_hot); phase margin 66.2 degrees at its worst, ff_hot fast (ac_sum,
* 68.3 with 16 pF); noise estimate 167.3 / 181.6 uVrms at tt fast / slow (noise, extracted array).
* SLOW on VSS: the cell's slow-mode Cc section (the bank buffers') is never joined here; wcs, lcs
* draw it at its least (37.5 fF, floating from NZ).
XOP VCM SUMN OUT VBP VDD VSS RF VSS opamp wi=200u li=0.5u ngi=20 n1=46 nf=2 n2=8 wc=96.6u lc=96.6u
+ wcs=5u lcs=5u
+ nz=42 lz=0.5u w10=3u wsn=1u w7f=24u w6f=15u l6=1u l5=1u
*
* ---- CF section switches --------------------------------------------------------------------
* XS_j: 1 um per Cu (about 400 ohm x Cu at 0.25 V, V_GS ~ 0.9 V; 0.4 ns a section, far above the
*   loop's crossover). A closed XS leaks gate current into the floating summing node (gate at VDD,
*   channel at VCM: ~0.1 nA per um of width at ff_hot), which the summer integrates on CF through S;
*   at 4 um per Cu the default CF's XS gave 2.4 of the 3.6 nA behind a -0.6 mV/us drift at ff_hot,
*   at 1 um per Cu 0.54 nA (-0.26 mV/us in all); summer phase margin 68.9 instead of 70.0 degrees
*   at ff_hot (ac_sum), output noise estimate within +-1.7 uVrms of 4 um per Cu at every corner
*   (noise bench: +1.0 at tt fast, -0.9 at ff_hot slow, the worst). XV_j: 1 um per Cu (reset during
*   the 300 ns of R1..R3).
* YO_j: TG of 20 um + 20 um per Cu (5 um fingers): 3.4 kohm for 10 um + 10 um at 0.6 V at ss_cold
*   (1.14 V, -40 C), so the default CF (6 Cu) sees 290 ohm (DR-3); any CF keeps R_on x CF.
* YV_j: TG of 2 um + 2 um per Cu (reset to VOCM, tau ~ 17 ns a pF at ss_cold).
* section 0: 1 Cu
XMXS0 X0 XS0 SUMN VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XMXV0 X0 XV0 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
XYO0 Y0 OUT YO0 YO0_N VDD VSS tg wn=20u wp=20u l=0.13u ng=4
XYV0 Y0 VOCM YV0 YV0_N VDD VSS tg wn=2u wp=2u l=0.13u ng=1
* section 1: 2 Cu
XMXS1 X1 XS1 SUMN VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
XMXV1 X1 XV1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
XYO1 Y1 OUT YO1 YO1_N VDD VSS tg wn=40u wp=40u l=0.13u ng=8
XYV1 Y1 VOCM YV1 YV1_N VDD VSS tg wn=4u wp=4u l=0.13u ng=1
* section 2: 4 Cu
XMXS2 X2 XS2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1
+ ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
XMXV2 X2 XV2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1
+ ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
XYO2 Y2 OUT YO2 YO2_N VDD VSS tg wn=80u wp=80u l=0.13u ng=16
XYV2 Y2 VOCM YV2 YV2_N VDD VSS tg wn=8u wp=8u l=0.13u ng=1
* section 3: 8 Cu
XMXS3 X3 XS3 SUMN VSS sg13_lv_nmos w=8u l=0.13u ng=1
+ ad={8u*0.34u} as={8u*0.34u} pd={2*(8u+0.34u)} ps={2*(8u+0.34u)}
XMXV3 X3 XV3 VCM VSS sg13_lv_nmos w=8u l=0.13u ng=1
+ ad={8u*0.34u} as={8u*0.34u} pd={2*(8u+0.34u)} ps={2*(8u+0.34u)}
XYO3 Y3 OUT YO3 YO3_N VDD VSS tg wn=160u wp=160u l=0.13u ng=32
XYV3 Y3 VOCM YV3 YV3_N VDD VSS tg wn=16u wp=16u l=0.13u ng=1
*
* ---- parking capacitor C_LS -----------------------------------------------------------------
* C_LS = 1 pF: during R1..R3 the op-amp's loop is C_LS against SUMN's own capacitance (~2 pF, mostly
* the input pair), feedback factor ~0.35, no faster than in S; top plate P2 on the SUMN side.
XCLS P2 P1 cap_cmim w=25.82u l=25.82u
* LSS (during S): P1 <-> VOCM (TG), P2 <-> VCM (NMOS)
XLSS1 P1 VOCM LSS LSS_N VDD VSS tg wn=2u wp=2u l=0.13u ng=1
XMLSS2 P2 LSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
* LSR (during R1..R3): P1 <-> OUT (TG), P2 <-> SUMN (NMOS)
XLSR1 P1 OUT LSR LSR_N VDD VSS tg wn=4u wp=4u l=0.13u ng=1
XMLSR2 P2 LSR SUMN VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
* RP1 700 kohm, RP2 500 kohm (rhigh, 1360 ohm/sq, 0.5 um wide; body on VSS): RP1/RP2 = 1.4 =
*   (VOCM - VCM)/VCM, so the DC level agrees with C_LS's precharge; the same material and width, so the
*   ratio holds over process and temperature. Large against C_LS's 1 pF over a 300 ns R phase
*   (RP1 C_LS = 0.7 us), small against the leakage: 0.6 nA at ff_hot through RP1 || RP2 (290 kohm)
*   moves VOUT by < 0.5 mV. 0.5 uA each from VOCM to VCM and VCM to VSS in S; the op-amp drives
*   0.5 uA in R.
XRP1 P1 P2 VSS rhigh w=0.5u l=237u
XRP2 P2 VSS VSS rhigh w=0.5u l=169u
*
* wiring inside the block (estimates): OUT to the YO switches and C_LS ~20 fF, SUMN to XS and the
* op-amp ~10 fF (the array's own summing-node route is in coefarray)
XWOUT OUT VSS cap_cmim w=3.65u l=3.65u
XWSUM SUMN VSS cap_cmim w=2.58u l=2.58u
.ends summer
