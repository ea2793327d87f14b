* erita_ctrl: non-overlapping phases, comparator strobe, bit register and the DAC switch gates, on VDDL.
.subckt erita_ctrl VDDL VSS VBN CK RSTX CKC Q D DB P1E P2E BV1 BX1 TI1 TIB1 TV1 TF1 BV2 BX2 TI2 TIB2 TV2
+ S1 S1B S2 S2B BVB TVB BVP BXP TIP TIBP TVP TFP RSI

* ---- gates (HV; L = 0.6 um NMOS, 0.5 um PMOS unless stated) ----------------------
.subckt ectl_inv a y vp vn wn=0.5u wp=1u lgn=0.6u lgp=0.5u
XP y a vp vp sg13_hv_pmos w={wp} l={lgp} ng=1
XN y a vn vn sg13_hv_nmos w={wn} l={lgn} ng=1
.ends ectl_inv
.subckt ectl_nor2 a b y vp vn wn=0.5u wp=2u
XP1 m a vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XP2 y b m  vp sg13_hv_pmos w={wp} l=0.5u ng=1
XN1 y a vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
XN2 y b vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends ectl_nor2
.subckt ectl_nand2 a b y vp vn wn=1u wp=1u
XP1 y a vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XP2 y b vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XN1 y a m  vn sg13_hv_nmos w={wn} l=0.6u ng=1
XN2 m b vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends ectl_nand2
.subckt ectl_nand3 a b c y vp vn wn=1.5u wp=1u
XP1 y a vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XP2 y b vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XP3 y c vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XN1 y a m1 vn sg13_hv_nmos w={wn} l=0.6u ng=1
XN2 m1 b m2 vn sg13_hv_nmos w={wn} l=0.6u ng=1
XN3 m2 c vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends ectl_nand3
.subckt ectl_and2 a b y vp vn
XN a  b  yb vp vn ectl_nand2
XI yb y  vp vn ectl_inv
.ends ectl_and2
* slow rise: y = not (a and b), pulled up by a current mirrored from vb through a minimum-size
* switch on g (g = a and b, from the caller), pulled down at full speed; no long channel
* couples onto y. A single input ties b to vp and g to a.
.subckt ectl_slow a b g y vp vn vb
* source: the VDDL diode's copy (1:1, about 1 uA); W/L = 1 keeps it saturated to 0.2 V below VDDL
XS cs vb vp vp sg13_hv_pmos w=2u l=2u ng=1
XW y  g  cs vp sg13_hv_pmos w=0.5u l=0.5u ng=1
XNA y a  m  vn sg13_hv_nmos w=1u l=0.6u ng=1
XNB m b  vn vn sg13_hv_nmos w=1u l=0.6u ng=1
.ends ectl_slow
* positive-edge D flip-flop, six NANDs, asynchronous clear (clrb low: q = 0, qb = 1); static
* gates only, every node driven, so the DC operating point under RSTX is defined (R-5)
.subckt ectl_dffc d ck clrb q qb vp vn
XQ1 qd  qb2 qa   vp vn ectl_nand2
XQ2 qa  ck  clrb qb2 vp vn ectl_nand3
XQ3 qb2 ck  qd   qc  vp vn ectl_nand3
XQ4 qc  d   clrb qd  vp vn ectl_nand3
XQ5 qb2 qb  q    vp vn ectl_nand2
XQ6 q   qc  clrb qb  vp vn ectl_nand3
.ends ectl_dffc
* DAC1's gates, enabled by en (D for DAC1, pre for the reset presets):
* BV = y or not en, BX = P2E and en, both on slow rises (~1 uA into ~15 fF: BX rises over
* ~30 ns, DR-3); TI = S1 and en; TV = (P2 and BX) or (CK and TIB) or not en, so the IN side
* falls only once its X side has joined X1 and keeps its VSS path until TI takes over (R-19);
* TF = P2 and en and not CKD (h3): the fast VSS path from CKD's fall to the end of P2.
.subckt ectl_dacg en ybn p2e p2 s1 ckt h3 bv bx ti tib tv tf vp vn vb
XBG ybn en  bvg vp vn ectl_and2
XBS ybn en  bvg bv  vp vn vb ectl_slow
XXN p2e en  bxb vp vn ectl_nand2
XXS bxb vp  bxb bx  vp vn vb ectl_slow
XTN s1  en  tin vp vn ectl_nand2
XTI tin ti  vp vn ectl_inv wn=1u wp=2u
XTB ti  tib vp vn ectl_inv wn=1u wp=2u
XVC ckt tib vc  vp vn ectl_nand2
XVA p2  bx  va  vp vn ectl_nand2
XVN va  vc  en  tv  vp vn ectl_nand3
XFN p2  h3  en  tfb vp vn ectl_nand3
XFI tfb tf  vp vn ectl_inv
.ends ectl_dacg

* ---- bias of the slow edges on VDDL: erita_bias's VBN refers to VSS, its PMOS lines to VDD
* sink: 1.5/2 um, a fifth of erita_bias's 7.32/2 um VBN device at 5 uA: about 1 uA
XBS  vbl  VBN  VSS  VSS  sg13_hv_nmos w=1.5u l=2u ng=1
XBD  vbl  vbl  VDDL VDDL sg13_hv_pmos w=2u l=2u ng=1
* 150 fF holds the mirrors' gate against VDDL while the switched sources kick it
XBC  VDDL vbl  cap_cmim w=10u l=10u

* ---- clock input --------------------------------------------------------------------
XI0  CK   ckb  VDDL VSS ectl_inv
XI1  ckb  ckt  VDDL VSS ectl_inv

* ---- phase 1 branch -----------------------------------------------------------------
* n1 = CK and P2 (delayed) low
XN1  ckb  p2d  n1   VDDL VSS ectl_nor2
XA1  n1   a1   VDDL VSS ectl_inv
XB1  a1   b1   VDDL VSS ectl_inv
* early delay: 40 kohm rppd into 150 fF cmim (0.69 RC ~ 4 ns) and two minimum inverters, so
* P1 falls after P1E; the cmim holds re1 against the inverter's coupling
XRE1 b1   re1  VSS  rppd w=0.5u l=77u
XCE1 re1  VSS  cap_cmim w=10u l=10u
XE1  re1  e1   VDDL VSS ectl_inv
XF1  e1   f1   VDDL VSS ectl_inv
* drivers: P1B, then P1 and CKC from it; P1E = AND(b1, P1)
XD1B f1   P1B  VDDL VSS ectl_inv wn=2u wp=4u
XD1  P1B  P1   VDDL VSS ectl_inv wn=2u wp=4u
XDC  P1B  CKC  VDDL VSS ectl_inv wn=1u wp=2u
XG1  b1   P1   g1   VDDL VSS ectl_nand2
XD1E g1   P1E  VDDL VSS ectl_inv wn=2u wp=4u
* non-overlap delay: P1 -> 100 kohm rppd -> 150 fF cmim (tau ~ 15 ns) -> two inverters
XR1  P1   r1   VSS  rppd w=0.5u l=192u
XC1  r1   VSS  cap_cmim w=10u l=10u
XH1  r1   h1   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=1u lgp=1u
XK1  h1   p1d  VDDL VSS ectl_inv

* ---- phase 2 branch (mirror) --------------------------------------------------------
XN2  ckt  p1d  n2   VDDL VSS ectl_nor2
XA2  n2   a2   VDDL VSS ectl_inv
XB2  a2   b2   VDDL VSS ectl_inv
XRE2 b2   re2  VSS  rppd w=0.5u l=77u
XCE2 re2  VSS  cap_cmim w=10u l=10u
XE2  re2  e2   VDDL VSS ectl_inv
XF2  e2   f2   VDDL VSS ectl_inv
XD2B f2   P2B  VDDL VSS ectl_inv wn=2u wp=4u
XD2  P2B  P2   VDDL VSS ectl_inv wn=2u wp=4u
XG2  b2   P2   g2   VDDL VSS ectl_nand2
XD2E g2   P2E  VDDL VSS ectl_inv wn=2u wp=4u
XR2  P2   r2   VSS  rppd w=0.5u l=192u
XC2  r2   VSS  cap_cmim w=10u l=10u
XH2  r2   h2   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=1u lgp=1u
XK2  h2   p2d  VDDL VSS ectl_inv

* ---- register clock: CKD = P1 delayed by 150 kohm x 0.8 pF (0.69 RC ~ 85 ns) --------
* window: after the comparator has decided (<= 50 ns at slow, 2 ns simulated) and early
* enough that a DAC whose EN rises then charges to 1e-4 before P1 ends (~150 ns left)
XR3  CKC  r3   VSS  rppd w=0.5u l=288u
XC3  r3   VSS  cap_cmim w=23u l=23u
* long-L first inverter: limits its crowbar current on the slow RC ramp
XH3  r3   h3   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=2u lgp=2u
XK3  h3   ckd  VDDL VSS ectl_inv

* ---- bit register: captures Q on CKD rising; RSTX high clears it (D = 0, DB = 1)
XRB  RSTX clrb VDDL VSS ectl_inv
XREG Q    ckd  clrb qi   qbi  VDDL VSS ectl_dffc
* output drivers (DAC enables, the BS shifter: ~50 fF each)
XDDB qi   DB   VDDL VSS ectl_inv wn=1u wp=2u
XDD  qbi  D    VDDL VSS ectl_inv wn=1u wp=2u

* ---- DAC switch gates, shared by the four branches (erita_top: DAC1 on D, DAC2 on DB,
* ---- C_s2 and DACB every clock). HOLD = P1E or P2E, the X-side gates of C_s2 and DACB;
* S1 (S2) = phase 1 (2) and HOLD: the IN sides move two gates after the X sides close and
* stop two gates after they open (bottom-plate sampling; about 1 ns at slow, -40 C).
* S1B (S2B, TIB1, TIB2) follows S1 (S2, TI1, TI2): a transmission gate's NMOS opens first and
* its PMOS's channel charge, of the other sign, is the last left on a floating plate.
XHN  P1E  P2E  holdb VDDL VSS ectl_nor2
XHI  holdb hold VDDL VSS ectl_inv
XS1N P1   hold s1n  VDDL VSS ectl_nand2
XS1I s1n  S1   VDDL VSS ectl_inv wn=1u wp=2u
XS1B S1   S1B  VDDL VSS ectl_inv wn=1u wp=2u
XS2N P2   hold s2n  VDDL VSS ectl_nand2
XS2I s2n  S2   VDDL VSS ectl_inv wn=1u wp=2u
XS2B S2   S2B  VDDL VSS ectl_inv wn=1u wp=2u
* No IN side floats below VSS (design review R-19), in DAC1, DAC2 and DACB:
* - its VSS path (TV) stays closed from the end of phase 2 until its TI has closed (vcb, vc1,
*   vc2: CK high, TIB high), so the IN-side switch does not open onto a floating capacitor
*   (its channel charge took both plates 0.3-0.4 V down): TI takes over from it;
* - its X side goes to VSS on y = P1E and S1, a slow edge, once the IN side is on VREF: with
*   the X side first, the X level (0.4 V) was pulled through the capacitor out of the IN side.
* y falls with P1E, so the X side still opens first at the end of phase 1. C_s2 keeps P1E and
* S1: its IN side sits on V1, above VSS.
XVC  ckt  S1B  vcb  VDDL VSS ectl_nand2
XYN  P1E  S1   ybn  VDDL VSS ectl_nand2
* DACB: BVB = y; TVB = S2 or (CK and S1B)
XBB  ybn  VDDL ybn  BVB  VDDL VSS vbl ectl_slow
XVB  S2B  vcb  TVB  VDDL VSS ectl_nand2
* DAC1, enabled by D (D changes mid-P1 with the X side held at VSS: the IN side then settles to
* VREF or VSS before P1 ends, whatever the order of its two switches)
XGD1 D    ybn  P2E  P2   S1   ckt  h3   BV1  BX1  TI1  TIB1 TV1  TF1  VDDL VSS vbl ectl_dacg
* DAC2, enabled by DB: BV2 = y or D (slow rise); BX2 = P2E and DB; TI2 = S1 and DB;
* TV2 = S2 or (CK and TIB2) or D
XB2G ybn  DB   bv2g VDDL VSS ectl_and2
XB2S ybn  DB   bv2g BV2  VDDL VSS vbl ectl_slow
XX2N P2E  DB   bx2b VDDL VSS ectl_nand2
XX2I bx2b BX2  VDDL VSS ectl_inv
XT2N S1   DB   ti2n VDDL VSS ectl_nand2
XT2I ti2n TI2  VDDL VSS ectl_inv wn=1u wp=2u
XT2B TI2  TIB2 VDDL VSS ectl_inv wn=1u wp=2u
XVC2 ckt  TIB2 vc2  VDDL VSS ectl_nand2
XV2N S2B  vc2  DB   TV2  VDDL VSS ectl_nand3

* estimated wire loads on the long nets
XW1  P1   VSS  cparasitic c=10f
XW2  P2   VSS  cparasitic c=10f
XW3  P1E  VSS  cparasitic c=10f
XW4  P2E  VSS  cparasitic c=10f
XW5  D    VSS  cparasitic c=10f
XW6  DB   VSS  cparasitic c=10f
* the DAC gate nets run to the four branches
XW7  S1   VSS  cparasitic c=10f
XW8  S1B  VSS  cparasitic c=10f
XW9  S2   VSS  cparasitic c=10f
XW10 S2B  VSS  cparasitic c=10f
XW11 BV1  VSS  cparasitic c=5f
XW12 BX1  VSS  cparasitic c=5f
XW13 TI1  VSS  cparasitic c=5f
XW14 TIB1 VSS  cparasitic c=5f
XW15 TV1  VSS  cparasitic c=5f
XW16 TF1  VSS  cparasitic c=5f
XW17 BV2  VSS  cparasitic c=5f
XW18 BX2  VSS  cparasitic c=5f
XW19 TI2  VSS  cparasitic c=5f
XW20 TIB2 VSS  cparasitic c=5f
XW21 TV2  VSS  cparasitic c=5f
XW22 BVB  VSS  cparasitic c=5f
XW23 TVB  VSS  cparasitic c=5f

* ---- reset release and preset (R-13): both in step with CKD, whenever RST falls ----------
* na: cleared under RSTX, high from the first CKD after RST's fall; nb: na one CKD later.
* RSI = not na holds the integrators shorted until that CKD (mid-P1), so the loop always
* starts at the same phase; pre = na and not nb is high for exactly one CKD-to-CKD clock, the
* presets' enable, even if RSTX's release races a CKD edge (then both move one clock later).
XPA  VDDL ckd  clrb na   nab  VDDL VSS ectl_dffc
XPB  na   ckd  clrb nb   nbb  VDDL VSS ectl_dffc
XPRN na   nbb  prb  VDDL VSS ectl_nand2
XPRI prb  pre  VDDL VSS ectl_inv
* RSI drives the two reset switches' gates (1/0.6 um each)
XRSI na   RSI  VDDL VSS ectl_inv wn=1u wp=2u
XGP  pre  ybn  P2E  P2   S1   ckt  h3   BVP  BXP  TIP  TIBP TVP  TFP  VDDL VSS vbl ectl_dacg
* the preset gates run to both preset branches
XW24 BVP  VSS  cparasitic c=10f
XW25 BXP  VSS  cparasitic c=10f
XW26 TIP  VSS  cparasitic c=10f
XW27 TIBP VSS  cparasitic c=10f
XW28 TVP  VSS  cparasitic c=10f
XW29 TFP  VSS  cparasitic c=10f
.ends erita_ctrl
