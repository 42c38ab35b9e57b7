* bias: the bias mirror. 10 uA from the bench flows into IBIAS.
* MN0 (NMOS diode, 4 units) takes IBIAS; MN1 (1 unit, always on) and MN2 (7 units, on when HS = 1)
* mirror it into MP0, the PMOS diode that sets VBP: 20 uA at HS = 1, 2.5 uA at HS = 0.
* Every PMOS current source of the op-amps is a unit of MP0 (12 um / 1 um, 10 uA at HS = 1), so
* all op-amp currents divide by 8 at HS = 0, and so do the replica currents that bias the nulling
* MOS (Rz tracks 1/gm2 in both modes).
* Own current from VDD: 20 uA (HS = 1), 2.5 uA (HS = 0); with IBIAS, 30 / 12.5 uA.
* HS and HS_N come from kit inverters (full-swing static levels).
.subckt bias IBIAS HS HS_N VBP VDD VSS
* NMOS unit: 4 um / 2 um (L = 2 um: V_DS of the outputs (~0.6 V) differs from the diode's (~0.3 V),
* longer L holds the mirror error to a few %); 2.5 uA per unit
* MN0 is 4.7 units (not 4): DIBL at the outputs' higher V_DS adds ~18 % (simulated at tt), so the
* unit lands at 10 uA
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=18.8u l=2u ng=4
+ ad={18.8u*0.34u*5/8} as={18.8u*0.34u*5/8} pd={(4.7u+0.34u)*5} ps={(4.7u+0.34u)*5}
XMN1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
+ ad={4u*0.34u} as={4u*0.34u} pd={2*(4u+0.34u)} ps={2*(4u+0.34u)}
XMN2 NS IBIAS VSS VSS sg13_lv_nmos w=28u l=2u ng=7
+ ad={28u*0.34u*8/14} as={28u*0.34u*8/14} pd={(4u+0.34u)*8} ps={(4u+0.34u)*8}
* HS switch in MN2's drain: CMOS pair (NMOS gate HS, PMOS gate HS_N), R_on ~ 1 kohm: 20 mV at 17.5 uA
XMS1 NS HS VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
XMS2 NS HS_N VBP VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
* MP0: PMOS diode, 2 units of 12 um / 1 um (gm/Id ~ 12 at 10 uA a unit, V_dsat ~ 0.15 V)
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4
+ ad={24u*0.34u*5/8} as={24u*0.34u*5/8} pd={(6u+0.34u)*5} ps={(6u+0.34u)*5}
* wiring of VBP to the three op-amps and their replicas: ~30 fF, in the top's wire estimate
.ends bias
