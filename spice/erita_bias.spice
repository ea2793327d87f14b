* erita_bias: constant-gm bias of the OTAs (PMOS beta multiplier with start-up) and VCM = VREF/3; doc/blocks.md.
.subckt erita_bias VDD VSS VREF VBP VBPC VBNC VBN VCM
* ---- core (L = 2 um: gm/gds > 200, mirror errors a few per cent)
* MP1: unit PMOS diode, gm/ID 6 (strong enough inversion for the square law)
XMP1 nbp nbp VDD VDD sg13_hv_pmos w={bias_wp} l={bias_lp} ng=1
* MP2: K unit widths, bulk at its own source (no body effect in Vsg1 - Vsg2 = I R)
XMP2 nbn nbp nrs nrs sg13_hv_pmos w={bias_k*bias_wp} l={bias_lp} ng={bias_k}
* R: rppd, TC1 170 ppm/K; solved from the tables for bias_icore at tt 27 C
XR1 VDD nrs VSS rppd w={bias_wr} l={bias_lr} b=0
* NMOS mirror 1:1, gm/ID 6: the diode MN2 carries MP2's current, MN1 forces it into MP1
XMN1 nbp nbn VSS VSS sg13_hv_nmos w={bias_wn} l={bias_ln} ng=1
XMN2 nbn nbn VSS VSS sg13_hv_nmos w={bias_wn} l={bias_ln} ng=1
* ---- start-up: MS injects into MN2's diode while the core is off.
* Its gate sits on two NMOS diodes (~1.2 V) fed by a weak PMOS bleed (~0.4 uA);
* running, nbn (~0.9 V) holds MS's Vgs at ~0.3 V, below threshold: the leg is off.
* The bleed's lower PMOS has its gate at VSS and its source one diode below VDD,
* so no gate sees more than ~3.0 V at 3.6 V supply (DR-6).
XMS1 VDD nst nbn VSS sg13_hv_nmos w=1u l=1u ng=1
XMS2 nsp nsp VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMS3 nst VSS nsp nsp sg13_hv_pmos w=0.5u l=20u ng=1
XMS4 nst nst nsd VSS sg13_hv_nmos w=4u l=2u ng=1
XMS5 nsd nsd VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* ---- output branches, bias_icore each
* VBN: wide-swing cascode reference. MN3 is at the OTA sinks' current density and
* length; its cascode MN7 (gate VBNC, the OTA cascode's density) holds MN3's drain at
* the sinks' drain level (~0.35 V): with a plain diode (Vds 0.83 V) the HV sinks ran
* 27 % below their copy of the reference.
XMP3 VBN nbp VDD VDD sg13_hv_pmos w={bias_wp} l={bias_lp} ng=1
XMN7 VBN VBNC nvx VSS sg13_hv_nmos w={bias_wrnc} l={bias_lrnc} ng=1
XMN3 nvx VBN VSS VSS sg13_hv_nmos w={bias_wvbn} l={bias_lvbn} ng=1
* VBNC = I R_nc + Vgs of a replica of the OTA's NMOS cascode (its density and L, source
* at the sinks' drain level, so its body effect too); with the constant-gm core, I R
* follows the sinks' saturation voltage (Vov = 2 I / gm, gm ~ 1/R) over temperature
XMP4 VBNC nbp VDD VDD sg13_hv_pmos w={bias_wp} l={bias_lp} ng=1
XMN4 VBNC VBNC nsnc VSS sg13_hv_nmos w={bias_wrnc} l={bias_lrnc} ng=1
XR2 nsnc VSS VSS rppd w={bias_wbnc} l={bias_lbnc} b=0
* VBP: diode at the OTA tail's current density and length
XMN5 VBP nbn VSS VSS sg13_hv_nmos w={bias_wn} l={bias_ln} ng=1
XMP5 VBP VBP VDD VDD sg13_hv_pmos w={bias_wvbp} l={bias_lvbp} ng=1
* VBPC = VDD - (I R_pc + Vsg of a replica of the OTA's PMOS cascode, bulk at its source)
XMN6 VBPC nbn VSS VSS sg13_hv_nmos w={bias_wn} l={bias_ln} ng=1
XMP6 VBPC VBPC nspc nspc sg13_hv_pmos w={bias_wrpc} l={bias_lrpc} ng=1
XR3 VDD nspc VSS rppd w={bias_wbpc} l={bias_lbpc} b=0
* bias-line decoupling against the OTAs' switching kicks (0.5 pF each)
XC1 VBN VSS cap_cmim w=18.26u l=18.26u
XC2 VBNC VSS cap_cmim w=18.26u l=18.26u
XC3 VDD VBP cap_cmim w=18.26u l=18.26u
XC4 VDD VBPC cap_cmim w=18.26u l=18.26u
* ---- VCM = VREF/3: three equal rhigh units, two above and one below
XRD1 VREF nd1 VSS rhigh w={bias_wdiv} l={bias_ldiv} b=0
XRD2 nd1 VCM VSS rhigh w={bias_wdiv} l={bias_ldiv} b=0
XRD3 VCM VSS VSS rhigh w={bias_wdiv} l={bias_ldiv} b=0
* 6 pF: OTA1's input pair kicks VCM on each DAC1 step and the divider leaks part of that
* charge; the offset left (~ 1/C^2) held V1 outside 1e-4 until 84 ns with 3 pF (ff 125 C)
XCD VCM VSS cap_cmim w={bias_wc} l={bias_wc}
* estimated wire loads
XCw1 nbp VSS cparasitic c=5f
XCw2 nbn VSS cparasitic c=5f
XCw3 nrs VSS cparasitic c=5f
.ends erita_bias
