* erita_ota: PMOS-input folded-cascode integrator OTA (HV); unit 100 uA, every device and the output R-C scale by mult.
.subckt erita_ota VDD VSS INP INN OUT VBP VBPC VBNC VBN mult=1
* tail: 50 uA per unit, gm/ID 8, L = 1 um (Vsd > 1.8 V at 3.0 V supply), 10 fingers
XM0 ntail VBP VDD VDD sg13_hv_pmos w={ota_wt*mult} l={ota_lt} ng={ota_ngt*mult}
* input pair: gm/ID from the loop unity-gain target (DR-10), L = 0.5 um for
* the smallest gate capacitance on X1; bulk to the common source (no body effect)
XM1 nf1 INP ntail ntail sg13_hv_pmos w={ota_win*mult} l={ota_lin} ng={ota_ngin*mult}
XM2 nf2 INN ntail ntail sg13_hv_pmos w={ota_win*mult} l={ota_lin} ng={ota_ngin*mult}
* folding sinks: 50 uA (input 25 + branch 25, so slewing is tail-limited both
* ways), gm/ID 10, L = 2 um; Vds ~0.3 V set by VBNC. Tail, sinks and cascodes are
* made of fingers equal to erita_bias's reference fingers (one per 5 uA): the HV
* NMOS carries ~40 % more per um at 1 um than at 10 um, so only equal fingers mirror.
XM3 nf1 VBN VSS VSS sg13_hv_nmos w={ota_wn*mult} l={ota_ln} ng={ota_ngn*mult}
XM4 nf2 VBN VSS VSS sg13_hv_nmos w={ota_wn*mult} l={ota_ln} ng={ota_ngn*mult}
* NMOS cascodes: gm/ID 16, L = 1 um. Moderate inversion keeps their saturation voltage low
* (output swing): at gm/ID 10 the gain fell 6 dB at OUT = 0.59 V (ss -40 C) and 0.90 V
* (ff 125 C), at 16 at 0.47 and 0.74 V. L = 1 um for gm/gds ~140 (the sinks' low ro near
* saturation left 62 dB with L = 0.6 um)
XM5 nd VBNC nf1 VSS sg13_hv_nmos w={ota_wnc*mult} l={ota_lnc} ng={ota_ngnc*mult}
XM6 OUT VBNC nf2 VSS sg13_hv_nmos w={ota_wnc*mult} l={ota_lnc} ng={ota_ngnc*mult}
* top mirror, wide-swing: gates on the diode side's cascode drain (nd); gm/ID 6, L = 1 um
XM7 np1 nd VDD VDD sg13_hv_pmos w={ota_wp*mult} l={ota_lp} ng={ota_ngp*mult}
XM8 np2 nd VDD VDD sg13_hv_pmos w={ota_wp*mult} l={ota_lp} ng={ota_ngp*mult}
* PMOS cascodes: gm/ID 10, L = 0.5 um, bulk to source (no body effect, matches VBPC's diode)
XM9 nd VBPC np1 np1 sg13_hv_pmos w={ota_wpc*mult} l={ota_lpc} ng={ota_ngpc*mult}
XM10 OUT VBPC np2 np2 sg13_hv_pmos w={ota_wpc*mult} l={ota_lpc} ng={ota_ngpc*mult}
* estimated wire loads
XCw1 nf1 VSS cparasitic c={5f*mult}
XCw2 nf2 VSS cparasitic c={5f*mult}
XCw3 nd VSS cparasitic c={5f*mult}
XCw4 OUT VSS cparasitic c={10f*mult}
* output R-C: the switch states leave OUT all but unloaded (16-38 deg in phase 1 without it);
* 0.25 pF per unit sets the unity gain and 5 kohm a zero at 127 MHz, phase lead at the crossing
XCL OUT ncl cap_cmim w={ota_wcl} l={ota_lcl*mult}
XRL ncl VSS VSS rppd w={ota_wrl*mult} l={ota_lrl} b=0
* the cmim's Metal5 plate to substrate (0.008 fF/um2) and routing
XCw5 ncl VSS cparasitic c={0.008e-15*ota_wcl*ota_lcl*mult*1e12 + 2f*mult}
.ends erita_ota
