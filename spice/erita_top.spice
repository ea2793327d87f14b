* erita_top: the Erita modulator (blocks, integrators, test T-switches); decks .include it.
.subckt erita_top VDD VSS VDDD VREF CLK TM RST TPAD BS

* ---- rails, level shifters, phases, bias ----------------------------------------
XIO   VDD VSS VDDD VDDL CLK TM RST D CK TMX TMXB RSTX BS erita_io
XCTRL VDDL VSS VBN CK RSTX CKC Q D DB P1E P2E BV1 BX1 TI1 TIB1 TV1 TF1 BV2 BX2 TI2 TIB2 TV2
+ S1 S1B S2 S2B BVB TVB BVP BXP TIP TIBP TVP TFP RSI erita_ctrl
XBIAS VDD VSS VREF VBP VBPC VBNC VBN VCM erita_bias

* ---- PTAT cell and its test-mode T-switches (DR-4) -----------------------------
* TM = 0: cell -> X1 through a T-switch whose middle node goes to VCM when off.
* TM = 1: cell -> DUMP, held near VCM by a diode-connected NMOS; TPAD -> X1 through a
*         second T-switch. Off paths into X1 have ~0 V across their inner switch.
XPTAT VDD VNC VSS erita_ptat
* 1.5 um / 0.6 um NMOS: I_T <= 2.2 uA gives < 5 mV drop with VDDL-0.4 V of drive
XSA1 VNC  TMXB MA   VSS sg13_hv_nmos w=1.5u l=0.6u
XSA2 MA   TMXB XF   VSS sg13_hv_nmos w=1.5u l=0.6u
* cell filter (DR-3): 20 kohm rppd to X1 and 5 pF on VNC hold the cell's V- through X1's kicks
* (tau 100 ns); with X1's waveform on V- the cell lost up to 0.96 % of its charge (cell_x1, slow,
* -40 C); with the filter -0.06 % there in a scratch run, but +0.31 % at typical in CI (pending);
* 2.2 uA drops at most 44 mV across it (switch budget 0.05 V)
XRF  XF   X1   VSS  rppd w=0.5u l=38.5u b=0
XCF  VNC  VSS  cap_cmim w=57.7u l=57.7u
XSA3 MA   TMX  VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XSD  VNC  TMX  DUMP VSS sg13_hv_nmos w=1.5u l=0.6u
* TM = 0: DUMP held at VCM, so the off XSD has ~0 V across it and leaks nothing out of the
* cell (R-4); the dump device's gate goes to VSS, so it draws no current from VCM
XSDV DUMP TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
* XSDV, XDG1, XDG2 at the smallest HV size: they carry only leakage or a gate's charge
* dump device, diode-connected at TM = 1: wide so 2 uA sits near threshold, DUMP ~ 0.4-0.6 V
XMDP DUMP GD   VSS  VSS sg13_hv_nmos w=20u l=0.6u
XDG1 GD   TMX  DUMP VSS sg13_hv_nmos w=0.5u l=0.6u
XDG2 GD   TMXB VSS  VSS sg13_hv_nmos w=0.5u l=0.6u
XST1 TPAD TMX  MT   VSS sg13_hv_nmos w=1.5u l=0.6u
XST2 MT   TMX  X1   VSS sg13_hv_nmos w=1.5u l=0.6u
XST3 MT   TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u

* ---- first integrator -----------------------------------------------------------
* C_int1 = 3.2 pF >= 3*C_ref: one '1' moves V1 by 0.48 V at most (DR-1). Top plate on X1
* (the sensitive node), bottom plate on the OTA output.
XCI1  X1 V1 cap_cmim w=40u l=53.3u
XOTA1 VDD VSS VCM X1 V1 VBP VBPC VBNC VBN erita_ota mult={ota_mult1}
* DAC1: C_ref = 0.96 pF (Q_ref = C_ref*(VREF+VCM) = 1.54 pC), VREF in phase 1 when D. In
* phase 2 its X side joins X1 while its IN side floats; the IN side then falls through 92
* squares (24 kohm, tau ~ 23 ns): 50 uA at most from X1, so X1 stays within 0.15 V of VCM
* (DR-3; 12 kohm left X1 at 0.25 V). From ~65 ns into P2 (TF1) a 10-square path ends the fall.
XDAC1 VDDL VSS VREF X1 BV1 BX1 TI1 TIB1 TV1 TF1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
* reset: shorts C_int1 under RST (DR-5); 1 um/0.6 um: X1 at 0.4 V, VDDL gate drive
XRS1  X1 RSI V1 VSS sg13_hv_nmos w=1u l=0.6u

* ---- second integrator ----------------------------------------------------------
XCI2  X2 V2 cap_cmim w=40u l=33.3u
XOTA2 VDD VSS VCM X2 V2 VBP VBPC VBNC VBN erita_ota mult={ota_mult2}
* C_s2 = 0.5 pF: IN side on V1 in phase 2 (S2), on VSS in phase 1 (S1): gives C_s2*(V1-VCM)
* to X2. 77 squares of rppd (20 kohm) in its IN path: V1's sample is drawn with tau ~ 10 ns,
* which OTA1 follows, instead of in 3 ns, which kicked X1 to -0.18 V (R-3). 40 squares to VSS
* in phase 1 keep its X side from being pushed to -0.6 V while its switch holds it. TF unused.
XCS2  VDDL VSS V1 X2 P1E P2E S2 S2B S1 VSS erita_dac cw=16u cl=20.83u ri=77 rv=40
* DAC2 = 0.47 pF on DB, VREF in phase 1 (S1), VSS in phase 2: takes C_dac2*(VREF+VCM) (DR-1).
* Its IN side falls through 80 squares (21 kohm, tau ~ 10 ns) and DACB's through 300 (78 kohm):
* with 1 square each they pulled X2 to -0.3 V, and through C_s2 X1 to 0.24 V. TF unused.
XDAC2 VDDL VSS VREF X2 BV2 BX2 TI2 TIB2 TV2 VSS erita_dac cw=16u cl=19.58u ri=8 rv=80
* DACB = 0.12 pF every clock: centres V1 in 0.7..2.1 V over mu = 0.25..0.85 (model/loop.py)
XDACB VDDL VSS VREF X2 BVB P2E S1 S1B TVB VSS erita_dac cw=8u cl=10u ri=8 rv=300
XRS2  X2 RSI V2 VSS sg13_hv_nmos w=1u l=0.6u

* ---- reset presets (R-13): fire once, in the first P2 after RST (erita_ctrl's pre) ----------
* 2 pF and 1 pF from VREF put V1 near 1.0-1.3 V and V2 near 1.5 V, inside their ranges
* (doc/blocks.md). TF through as many squares as TV: a 10-square TF closing on the 2 pF plate,
* still at 0.4 V, pulled X1 to 0.246 V (reset_cases, typical)
XPRE1 VDDL VSS VREF X1 BVP BXP TIP TIBP TVP TFP erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
XPRE2 VDDL VSS VREF X2 BVP BXP TIP TIBP TVP TFP erita_dac cw=20u cl=33.3u ri=8 rv=80 rf=80

* ---- comparator -------------------------------------------------------------------
* its reference through an RC (50 kohm rppd, 0.5 pF) so the DACs' draw on VREF at the
* start of phase 1 does not move the threshold while it decides; no DC current flows.
XRVC  VREF VREFC VSS rppd w=0.5u l=96u b=0
XCVC  VREFC VSS cap_cmim w=18u l=18.5u
XCMP  VDDL VSS V2 VREFC CKC RSTX Q QB erita_cmp

* ---- estimated wire loads (schematic) -------------------------------------------
XW1 X1   VSS cparasitic c=20f
XW2 X2   VSS cparasitic c=15f
XW3 V1   VSS cparasitic c=20f
XW4 V2   VSS cparasitic c=15f
XW5 VNC  VSS cparasitic c=10f
XW6 D    VSS cparasitic c=10f
XW7 DB   VSS cparasitic c=10f
.ends erita_top
