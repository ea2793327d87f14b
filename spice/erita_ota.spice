* erita_ota: single-ended PMOS-input folded-cascode integrator OTA, HV devices.
* Inputs at VCM = 0.4 V (INP = VCM, INN = the integrator's virtual ground). Output range
* (DC gain within 6 dB of its value at 1.45 V; OTA1 DC sweeps): 0.47 to 2.48 V at ss 3.0 V
* -40 C, 0.68 to 2.20 V at ss 3.0 V 125 C, 0.56 V to VDD-0.73 V at tt 25 C, 0.74 V to
* VDD-0.97 V at ff 125 C. It shrinks with temperature: VBNC and VBPC track the constant-gm
* bias current, which rises with it, and so do the cascodes' saturation voltages. In the
* loop V1 stays within 0.73..2.10 V (model, mu 0.25..0.85), and mu is highest hot, where
* V1 sits lowest. One unit (mult = 1) draws 100 uA: tail 50 uA, two cascode
* branches of 25 uA; every width and finger count scales by mult (OTA1 mult =
* ota_mult1, OTA2 mult = ota_mult2). Sizes: spice/sizes/erita_ota.spice, written
* by sizing/erita_ota.py from the gm/ID tables. Bias voltages from erita_bias:
* VBP tail gate, VBN sink gate, VBNC / VBPC cascode gates. The load is the
* integrator itself: no compensation capacitor (dominant pole at OUT).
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
* saturation left 62 dB with L = 0.6 um); the folding-node pole stays far above the loop's
* unity gain (phase margin 72 deg in the circuit at tt)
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
.ends erita_ota
