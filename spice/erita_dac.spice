* erita_dac: one switched-capacitor branch, a cmim and its four switches (gates from erita_ctrl).
* X side: BV closes it to VSS, BX to X. IN side: TI/TIB (transmission gate) to IN, TV to VSS
* through rv squares, TF to VSS through rf squares (rppd, w = 0.5 um, 260 ohm/sq); ri in the IN path.
.subckt erita_dac VDDL VSS IN X BV BX TI TIB TV TF cw=20u cl=32u ri=8 rv=8 rf=8
* IN path resistor: 8 squares for the VREF branches (a 1-square rppd took the VREF node to NaN
* on a Newton iterate: design notes); 77 (20 kohm) for C_s2, so its 0.5 pF draws its sample
* from V1 with tau ~ 10 ns, slow enough for OTA1 to follow (R-3)
XRI  IN   ni   VSS  rppd w=0.5u l={0.5u*ri} b=0
* transmission gate: IN spans 0.5-2.4 V; at slow (VDDL 2.1 V) the NMOS is off near 1.2 V and
* the 10/0.5 um PMOS alone keeps C_ref's tau near 10 ns with the 1 kohm VREF source and ri
XSN  ni   TI   tp   VSS  sg13_hv_nmos w=4u l=0.6u ng=1
XSP  ni   TIB  tp   VDDL sg13_hv_pmos w=10u l=0.5u ng=2
* IN side to VSS: 2/0.6 um and rv squares; rv sets DAC1's slow fall (DR-3). A long-L switch
* as the rate limit instead dumped 190 fC of channel charge on opening
XSV  tp   TV   vsr  VSS  sg13_hv_nmos w=2u l=0.6u ng=1
XRV  vsr  VSS  VSS  rppd w=0.5u l={0.5u*rv} b=0
* second VSS path, closed late in phase 2 (DAC1): it ends a rate-limited fall that would not
* settle to 1e-4 through rv alone (-1.4e-3 of the charge at slow, -40 C, with rv = 92)
XSF  tp   TF   vsf  VSS  sg13_hv_nmos w=2u l=0.6u ng=1
XRF  vsf  VSS  VSS  rppd w=0.5u l={0.5u*rf} b=0
* X side: 1.5/0.6 um (about 2 kohm at slow) keeps the signal-independent channel charge
* near 3 fC against Q_ref = 1.5 pC
XBV  bp   BV   VSS  VSS  sg13_hv_nmos w=1.5u l=0.6u ng=1
XBX  bp   BX   X    VSS  sg13_hv_nmos w=1.5u l=0.6u ng=1
* the capacitor: PLUS (MIM top plate, the smaller parasitic) faces X
XC   bp   tp   cap_cmim w={cw} l={cl}
* estimated wire loads: Metal5 plate to substrate ~0.008 fF/um2; X-side routing 2 fF
XCPT tp   VSS  cparasitic c={0.008e-15*cw*cl*1e12}
XCPB bp   VSS  cparasitic c=2f
.ends erita_dac
