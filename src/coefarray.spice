* coefarray: the coefficient array. Seven taps of 1, 2 and 4 unit sections (Cu = 1 pF cap_cmim,
* 25.82 um square) with their sign switches, the parity mux of taps 1..6, and the feedback
* capacitor CF's 1, 2, 4 and 8 units (their switches are in the summer). 64 units in all: the block
* that is drawn as one common-centroid array.
*
* A section's plate A (MIM bottom) faces the tap node T_k, fed by a bank buffer through the mux
* (tap 0: VIN); plate B (MIM top, least parasitic) faces the summing node SUMN.
*   positive tap: read A = T_k, B = VCM; sum A = VCM, B = SUMN      -> +C (x - VCM) into CF
*   negative tap: read A = VCM, B = T_k; sum A = VCM, B = SUMN      -> -C (x - VCM) into CF
*   disabled section: A = B = VCM
* The reference plate (B positive, A negative) opens half a tick before the signal plate.
* All signals here lie in 0.14..0.36 V, so every switch is an NMOS with 0.8..1 V of gate drive.
*
* Switch sizes, per section of u units:
*   AT, AV (plate A): 0.8 um per unit: ~1.5 kOhm x 1 pF, 1.5 ns, well inside the 87.5 ns read;
*   BT, BS (plate B): 0.5 um per unit, so that their junctions stay small next to B's route (DR-9
*     asks <= 0.2% of the section for all of B's parasitic; the drawn array gives 1.1 to 2.3%, bench
*     arr); 1.5 kOhm x 1 pF in the sum path;
*   BV (reference of positive reads): 0.5 um per unit, as BT and BS: in a positive read it carries
*     the section's whole charging current in series with AT and the mux, so a fixed 0.5 um left the
*     4 Cu section ~4.5 tau of the read at ss_hot (review finding R-1); its injection per unit is
*     unchanged, and signal-independent (it opens on VCM).
*   ME, MO (mux): 4 um, ~300 ohm in series with up to 7 pF.
* Drawn: layout/coefarray.tcl. The wiring's capacitance comes from the extraction (the models
* configuration's layout key), so this netlist, the LVS reference, carries no estimated loads; the
* layout's dummy units have both plates on VSS and are not compared.
*
* Gates are active high, in the order of the switch-control vector (design notes, "The switch-control vector").
.subckt coefarray VIN BE BO VCM SUMN X0 X1 X2 X3 Y0 Y1 Y2 Y3 VSS
+ AT00 AV00 BV00 BT00 BS00 AT01 AV01 BV01 BT01 BS01 AT02 AV02 BV02 BT02 BS02
+ AT10 AV10 BV10 BT10 BS10 AT11 AV11 BV11 BT11 BS11 AT12 AV12 BV12 BT12 BS12
+ AT20 AV20 BV20 BT20 BS20 AT21 AV21 BV21 BT21 BS21 AT22 AV22 BV22 BT22 BS22
+ AT30 AV30 BV30 BT30 BS30 AT31 AV31 BV31 BT31 BS31 AT32 AV32 BV32 BT32 BS32
+ AT40 AV40 BV40 BT40 BS40 AT41 AV41 BV41 BT41 BS41 AT42 AV42 BV42 BT42 BS42
+ AT50 AV50 BV50 BT50 BS50 AT51 AV51 BV51 BT51 BS51 AT52 AV52 BV52 BT52 BS52
+ AT60 AV60 BV60 BT60 BS60 AT61 AV61 BV61 BT61 BS61 AT62 AV62 BV62 BT62 BS62
+ ME1 MO1 ME2 MO2 ME3 MO3 ME4 MO4 ME5 MO5 ME6 MO6

* tap 0: samples VIN directly, with the hold slot (DR-10)
XC000 B00 A00 cap_cmim w=25.82u l=25.82u
XMAT00 A00 AT00 VIN VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV00 A00 AV00 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV00 B00 BV00 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT00 B00 BT00 VIN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS00 B00 BS00 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC010 B01 A01 cap_cmim w=25.82u l=25.82u
XC011 B01 A01 cap_cmim w=25.82u l=25.82u
XMAT01 A01 AT01 VIN VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV01 A01 AV01 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV01 B01 BV01 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT01 B01 BT01 VIN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS01 B01 BS01 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC020 B02 A02 cap_cmim w=25.82u l=25.82u
XC021 B02 A02 cap_cmim w=25.82u l=25.82u
XC022 B02 A02 cap_cmim w=25.82u l=25.82u
XC023 B02 A02 cap_cmim w=25.82u l=25.82u
XMAT02 A02 AT02 VIN VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV02 A02 AV02 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV02 B02 BV02 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT02 B02 BT02 VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS02 B02 BS02 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tap 1
XC100 B10 A10 cap_cmim w=25.82u l=25.82u
XMAT10 A10 AT10 T1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV10 A10 AV10 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV10 B10 BV10 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT10 B10 BT10 T1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS10 B10 BS10 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC110 B11 A11 cap_cmim w=25.82u l=25.82u
XC111 B11 A11 cap_cmim w=25.82u l=25.82u
XMAT11 A11 AT11 T1 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV11 A11 AV11 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV11 B11 BV11 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT11 B11 BT11 T1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS11 B11 BS11 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC120 B12 A12 cap_cmim w=25.82u l=25.82u
XC121 B12 A12 cap_cmim w=25.82u l=25.82u
XC122 B12 A12 cap_cmim w=25.82u l=25.82u
XC123 B12 A12 cap_cmim w=25.82u l=25.82u
XMAT12 A12 AT12 T1 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV12 A12 AV12 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV12 B12 BV12 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT12 B12 BT12 T1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS12 B12 BS12 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME1 T1 ME1 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO1 T1 MO1 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tap 2
XC200 B20 A20 cap_cmim w=25.82u l=25.82u
XMAT20 A20 AT20 T2 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV20 A20 AV20 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV20 B20 BV20 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT20 B20 BT20 T2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS20 B20 BS20 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC210 B21 A21 cap_cmim w=25.82u l=25.82u
XC211 B21 A21 cap_cmim w=25.82u l=25.82u
XMAT21 A21 AT21 T2 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV21 A21 AV21 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV21 B21 BV21 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT21 B21 BT21 T2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS21 B21 BS21 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC220 B22 A22 cap_cmim w=25.82u l=25.82u
XC221 B22 A22 cap_cmim w=25.82u l=25.82u
XC222 B22 A22 cap_cmim w=25.82u l=25.82u
XC223 B22 A22 cap_cmim w=25.82u l=25.82u
XMAT22 A22 AT22 T2 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV22 A22 AV22 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV22 B22 BV22 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT22 B22 BT22 T2 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS22 B22 BS22 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME2 T2 ME2 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO2 T2 MO2 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tap 3
XC300 B30 A30 cap_cmim w=25.82u l=25.82u
XMAT30 A30 AT30 T3 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV30 A30 AV30 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV30 B30 BV30 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT30 B30 BT30 T3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS30 B30 BS30 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC310 B31 A31 cap_cmim w=25.82u l=25.82u
XC311 B31 A31 cap_cmim w=25.82u l=25.82u
XMAT31 A31 AT31 T3 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV31 A31 AV31 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV31 B31 BV31 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT31 B31 BT31 T3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS31 B31 BS31 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC320 B32 A32 cap_cmim w=25.82u l=25.82u
XC321 B32 A32 cap_cmim w=25.82u l=25.82u
XC322 B32 A32 cap_cmim w=25.82u l=25.82u
XC323 B32 A32 cap_cmim w=25.82u l=25.82u
XMAT32 A32 AT32 T3 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV32 A32 AV32 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV32 B32 BV32 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT32 B32 BT32 T3 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS32 B32 BS32 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME3 T3 ME3 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO3 T3 MO3 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tap 4
XC400 B40 A40 cap_cmim w=25.82u l=25.82u
XMAT40 A40 AT40 T4 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV40 A40 AV40 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV40 B40 BV40 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT40 B40 BT40 T4 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS40 B40 BS40 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC410 B41 A41 cap_cmim w=25.82u l=25.82u
XC411 B41 A41 cap_cmim w=25.82u l=25.82u
XMAT41 A41 AT41 T4 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV41 A41 AV41 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV41 B41 BV41 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT41 B41 BT41 T4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS41 B41 BS41 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC420 B42 A42 cap_cmim w=25.82u l=25.82u
XC421 B42 A42 cap_cmim w=25.82u l=25.82u
XC422 B42 A42 cap_cmim w=25.82u l=25.82u
XC423 B42 A42 cap_cmim w=25.82u l=25.82u
XMAT42 A42 AT42 T4 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV42 A42 AV42 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV42 B42 BV42 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT42 B42 BT42 T4 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS42 B42 BS42 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME4 T4 ME4 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO4 T4 MO4 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tap 5
XC500 B50 A50 cap_cmim w=25.82u l=25.82u
XMAT50 A50 AT50 T5 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV50 A50 AV50 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV50 B50 BV50 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT50 B50 BT50 T5 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS50 B50 BS50 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC510 B51 A51 cap_cmim w=25.82u l=25.82u
XC511 B51 A51 cap_cmim w=25.82u l=25.82u
XMAT51 A51 AT51 T5 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV51 A51 AV51 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV51 B51 BV51 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT51 B51 BT51 T5 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS51 B51 BS51 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC520 B52 A52 cap_cmim w=25.82u l=25.82u
XC521 B52 A52 cap_cmim w=25.82u l=25.82u
XC522 B52 A52 cap_cmim w=25.82u l=25.82u
XC523 B52 A52 cap_cmim w=25.82u l=25.82u
XMAT52 A52 AT52 T5 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV52 A52 AV52 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV52 B52 BV52 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT52 B52 BT52 T5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS52 B52 BS52 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME5 T5 ME5 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO5 T5 MO5 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tap 6
XC600 B60 A60 cap_cmim w=25.82u l=25.82u
XMAT60 A60 AT60 T6 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAV60 A60 AV60 VCM VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBV60 B60 BV60 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBT60 B60 BT60 T6 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBS60 B60 BS60 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC610 B61 A61 cap_cmim w=25.82u l=25.82u
XC611 B61 A61 cap_cmim w=25.82u l=25.82u
XMAT61 A61 AT61 T6 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMAV61 A61 AV61 VCM VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMBV61 B61 BV61 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBT61 B61 BT61 T6 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBS61 B61 BS61 SUMN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC620 B62 A62 cap_cmim w=25.82u l=25.82u
XC621 B62 A62 cap_cmim w=25.82u l=25.82u
XC622 B62 A62 cap_cmim w=25.82u l=25.82u
XC623 B62 A62 cap_cmim w=25.82u l=25.82u
XMAT62 A62 AT62 T6 VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMAV62 A62 AV62 VCM VSS sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XMBV62 B62 BV62 VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT62 B62 BT62 T6 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS62 B62 BS62 SUMN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMME6 T6 ME6 BE VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMMO6 T6 MO6 BO VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* feedback capacitor CF: sections of 1, 2, 4, 8 units; X (MIM top) faces SUMN, Y (bottom) the output
XF00 X0 Y0 cap_cmim w=25.82u l=25.82u
XF10 X1 Y1 cap_cmim w=25.82u l=25.82u
XF11 X1 Y1 cap_cmim w=25.82u l=25.82u
XF20 X2 Y2 cap_cmim w=25.82u l=25.82u
XF21 X2 Y2 cap_cmim w=25.82u l=25.82u
XF22 X2 Y2 cap_cmim w=25.82u l=25.82u
XF23 X2 Y2 cap_cmim w=25.82u l=25.82u
XF30 X3 Y3 cap_cmim w=25.82u l=25.82u
XF31 X3 Y3 cap_cmim w=25.82u l=25.82u
XF32 X3 Y3 cap_cmim w=25.82u l=25.82u
XF33 X3 Y3 cap_cmim w=25.82u l=25.82u
XF34 X3 Y3 cap_cmim w=25.82u l=25.82u
XF35 X3 Y3 cap_cmim w=25.82u l=25.82u
XF36 X3 Y3 cap_cmim w=25.82u l=25.82u
XF37 X3 Y3 cap_cmim w=25.82u l=25.82u
.ends coefarray
