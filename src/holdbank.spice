* holdbank: one bank of the even-odd delay line (four slots of C_H = 10 pF).
*
* A slot tracks VIN through its write TG while its bottom plate sits on VCM; the sample is taken
* when BP opens (bottom-plate sampling: the write TG's own injection then leaves the slot's charge
* alone), W opens half a tick later and BP closes again, so the slot holds VIN - VCM. A read closes
* R and puts the top plate on the bank's bus, the buffer's input; the bottom plate stays on VCM.
* The top plate (MIM top, least parasitic) faces the bus and VIN; the bottom plate's large
* parasitic sits on VCM.
*
* Gates: W, R active high with their complements W_N, R_N (kit drivers); BP active high.
.subckt holdbank VIN VCM BUS VDD VSS
+ W0 W1 W2 W3 W_N0 W_N1 W_N2 W_N3 BP0 BP1 BP2 BP3 R0 R1 R2 R3 R_N0 R_N1 R_N2 R_N3

* Slot capacitors: 10 pF each (81.65 um square at 1.5 fF/um^2). C_H = 10 pF keeps a read's charge
* loss to the 18 fF bus at 0.18% (DR-6) and the slot's kT/C at 20 uVrms.
XC0 T0 G0 cap_cmim w=81.65u l=81.65u
XC1 T1 G1 cap_cmim w=81.65u l=81.65u
XC2 T2 G2 cap_cmim w=81.65u l=81.65u
XC3 T3 G3 cap_cmim w=81.65u l=81.65u

* Write TGs: NMOS 11 um (4 fingers) gives R_on = 135 ohm at 0.25 V at ss_cold (wtrack run; DR-8:
* <= 150 ohm at mid-range; 251 ohm at 0.36 V). Its off-state leakage sets the hold droop (DR-12,
* failure note F1): wider costs droop, narrower tracking. The PMOS half is off at these levels, kept
* at 1 um, the least that still helps at the top of the range.
XW0 VIN T0 W0 W_N0 VDD VSS tg wn=11u wp=1u ng=4
XW1 VIN T1 W1 W_N1 VDD VSS tg wn=11u wp=1u ng=4
XW2 VIN T2 W2 W_N2 VDD VSS tg wn=11u wp=1u ng=4
XW3 VIN T3 W3 W_N3 VDD VSS tg wn=11u wp=1u ng=4

* Bottom-plate switches to VCM (0.25 V: an NMOS with 0.9 V of drive). 4 um: ~250 ohm, so the
* plate follows VCM within the read window; its injection is signal-independent (an offset).
XMB0 G0 BP0 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB1 G1 BP1 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB2 G2 BP2 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB3 G3 BP3 VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Read TGs: NMOS 2 um (R_on ~ 0.6..0.9 kOhm over the range, <= 1 kOhm for DR-6/DR-7) and a 0.5 um
* PMOS: small, since each one's junction loads the bus, which takes charge from the slot.
XR0 T0 BUS R0 R_N0 VDD VSS tg wn=2u wp=0.5u
XR1 T1 BUS R1 R_N1 VDD VSS tg wn=2u wp=0.5u
XR2 T2 BUS R2 R_N2 VDD VSS tg wn=2u wp=0.5u
XR3 T3 BUS R3 R_N3 VDD VSS tg wn=2u wp=0.5u

* Estimated wiring (not extracted): each slot's top-plate route to its three switches, 4 fF;
* the MIM bottom plate (Metal5 over substrate, 6700 um^2), about 45 fF to ground.
CT0 T0 VSS 4f
CT1 T1 VSS 4f
CT2 T2 VSS 4f
CT3 T3 VSS 4f
CG0 G0 VSS 45f
CG1 G1 VSS 45f
CG2 G2 VSS 45f
CG3 G3 VSS 45f
.ends holdbank
