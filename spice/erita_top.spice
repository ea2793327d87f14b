* erita_top: the Erita modulator (architecture, block diagram). Not a signoff cell: the
* whole-circuit decks .include it, and it instantiates the leaf cells by name.
*
* VDD 3.0-3.6 V analog rail; VDDD 1.2 V digital rail (BS only); VREF 1.2 V from outside
* (behind 1 kohm); CLK, TM, RST 1.2 V CMOS inputs; TPAD test pad; BS bitstream out (VDDD).
*
* Loop (model/loop.py has the same equations, bit by bit):
*   X1: cell current in, DAC1 (C_ref on D) out; OTA1 integrates on C_int1 -> V1.
*   X2: C_s2 gives C_s2*(V1-VCM) on phase 2; DAC2 takes C_dac2*(VREF+VCM) on D-bar;
*       DACB takes C_h*(VREF+VCM) every clock (centres V1 over mu = 0.25..0.85).
*   D = (V2 > VREF) at the start of phase 1; one register output D drives DAC1, DAC2, BS.
.subckt erita_top VDD VSS VDDD VREF CLK TM RST TPAD BS

* ---- rails, level shifters, phases, bias ----------------------------------------
XIO   VDD VSS VDDD VDDL CLK TM RST D CK TMX TMXB RSTX BS erita_io
XCTRL VDDL VSS CK RSTX P1 P1B P2 P2B P1E P2E CKC Q D DB erita_ctrl
XBIAS VDD VSS VREF VBP VBPC VBNC VBN VCM erita_bias

* ---- PTAT cell and its test-mode T-switches (DR-4) -----------------------------
* TM = 0: cell -> X1 through a T-switch whose middle node goes to VCM when off.
* TM = 1: cell -> DUMP, held near VCM by a diode-connected NMOS; TPAD -> X1 through a
*         second T-switch. Off paths into X1 have ~0 V across their inner switch.
XPTAT VDD VNC VSS erita_ptat
* 1.5 um / 0.6 um NMOS: I_T <= 2.2 uA gives < 5 mV drop with VDDL-0.4 V of drive
XSA1 VNC  TMXB MA   VSS sg13_hv_nmos w=1.5u l=0.6u
XSA2 MA   TMXB X1   VSS sg13_hv_nmos w=1.5u l=0.6u
XSA3 MA   TMX  VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XSD  VNC  TMX  DUMP VSS sg13_hv_nmos w=1.5u l=0.6u
* dump diode: wide so 2 uA sits near threshold (moderate/weak inversion), DUMP ~ 0.4-0.6 V
XMDP DUMP DUMP VSS  VSS sg13_hv_nmos w=20u l=0.6u
XST1 TPAD TMX  MT   VSS sg13_hv_nmos w=1.5u l=0.6u
XST2 MT   TMX  X1   VSS sg13_hv_nmos w=1.5u l=0.6u
XST3 MT   TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u

* ---- first integrator -----------------------------------------------------------
* C_int1 = 3.2 pF >= 3*C_ref: one '1' moves V1 by 0.48 V at most (DR-1). Top plate on X1
* (the sensitive node), bottom plate on the OTA output.
XCI1  X1 V1 cap_cmim w=40u l=53.3u
XOTA1 VDD VSS VCM X1 V1 VBP VBPC VBNC VBN erita_ota mult={ota_mult1}
* DAC1: C_ref = 0.96 pF (Q_ref = C_ref*(VREF+VCM) = 1.54 pC), VREF on phase 1 when D,
* rate-limited plate edges so X1 stays within 0.15 V of VCM (DR-3)
XDAC1 VDDL VSS VREF X1 P1 P1B P2 P2B P1E P2E D erita_dac cw=20u cl=32u ph=1 slow=1
* reset: shorts C_int1 under RST (DR-5); 1 um/0.6 um: X1 at 0.4 V, VDDL gate drive
XRS1  X1 RSTX V1 VSS sg13_hv_nmos w=1u l=0.6u

* ---- second integrator ----------------------------------------------------------
XCI2  X2 V2 cap_cmim w=40u l=33.3u
XOTA2 VDD VSS VCM X2 V2 VBP VBPC VBNC VBN erita_ota mult={ota_mult2}
* C_s2 = 0.5 pF: V1 on phase 2 gives C_s2*(V1-VCM) to X2. The branch's sign is set by its
* phase wiring: P1 and P2 (with their complements) swap places; P1E and P2E never do.
XCS2  VDDL VSS V1 X2 P2 P2B P1 P1B P1E P2E VDDL erita_dac cw=16u cl=20.83u ph=2 slow=0
* DAC2 = 0.47 pF on D-bar, VREF on phase 1: takes C_dac2*(VREF+VCM) (DR-1)
XDAC2 VDDL VSS VREF X2 P1 P1B P2 P2B P1E P2E DB erita_dac cw=16u cl=19.58u ph=1 slow=0
* DACB = 0.12 pF every clock: centres V1 in 0.7..2.1 V over mu = 0.25..0.85 (model/loop.py)
XDACB VDDL VSS VREF X2 P1 P1B P2 P2B P1E P2E VDDL erita_dac cw=8u cl=10u ph=1 slow=0
XRS2  X2 RSTX V2 VSS sg13_hv_nmos w=1u l=0.6u

* ---- comparator -------------------------------------------------------------------
* its reference through an RC (50 kohm rppd, 0.5 pF) so the DACs' draw on VREF at the
* start of phase 1 does not move the threshold while it decides; no DC current flows.
XRVC  VREF VREFC VSS rppd w=0.5u l=96u b=0
XCVC  VREFC VSS cap_cmim w=18u l=18.5u
XCMP  VDDL VSS V2 VREFC CKC Q QB erita_cmp

* ---- estimated wire loads (schematic) -------------------------------------------
XW1 X1   VSS cparasitic c=20f
XW2 X2   VSS cparasitic c=15f
XW3 V1   VSS cparasitic c=20f
XW4 V2   VSS cparasitic c=15f
XW5 VNC  VSS cparasitic c=10f
XW6 D    VSS cparasitic c=10f
XW7 DB   VSS cparasitic c=10f
.ends erita_top
