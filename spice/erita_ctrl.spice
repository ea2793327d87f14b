* erita_ctrl: two-phase non-overlapping clock, early phases, comparator strobe and the
* bit register (architecture: blocks and ports; DR-13, DR-14), all on VDDL (DR-6).
*
* CK high -> P1, CK low -> P2 (2 MHz, 500 ns). Cross-coupled NOR generator: each phase
* may rise only after the other has fallen and its RC-delayed copy (rppd + cmim, so the
* gap follows R and C, +-20 % over corners, rather than the gate speed) has fallen too:
* gap >= 10 ns at every corner. P1E/P2E = AND(early tap, P1/P2): they fall one slow
* inverter pair (a few ns) before P1/P2 and rise after them. CKC (comparator strobe)
* is a copy of P1 from its own driver. The register is an edge-triggered flip-flop clocked
* by CKD, CKC (= P1) delayed by an RC (~85 ns at typical): it captures Q (the comparator's SR
* latch, settled within 2 ns of CKC, cmp_tran) in mid-P1, so D and DB change once per
* cycle, mid-P1, and hold through the following P2 (DR-14). RSTX high clears it (D = 0).
*
* Gate sizes: unit HV inverter NMOS 0.5/0.6 um, PMOS 1/0.5 um (the HV PMOS gives about a
* third of the NMOS current per um); phase drivers 4x for ~100 fF of switch gates each.
.subckt erita_ctrl VDDL VSS CK RSTX P1 P1B P2 P2B P1E P2E CKC Q D DB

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

* ---- clock input --------------------------------------------------------------------
XI0  CK   ckb  VDDL VSS ectl_inv
XI1  ckb  ckt  VDDL VSS ectl_inv

* ---- phase 1 branch -----------------------------------------------------------------
* n1 = CK and P2 (delayed) low
XN1  ckb  p2d  n1   VDDL VSS ectl_nor2
XA1  n1   a1   VDDL VSS ectl_inv
XB1  a1   b1   VDDL VSS ectl_inv
* early delay: two long-L inverters (~2 ns each), so P1 falls after P1E
XE1  b1   e1   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=4u lgp=3u
XF1  e1   f1   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=4u lgp=3u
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
XE2  b2   e2   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=4u lgp=3u
XF2  e2   f2   VDDL VSS ectl_inv wn=0.5u wp=1u lgn=4u lgp=3u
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

* ---- bit register: positive-edge D flip-flop (six-NAND, asynchronous clear); static
* gates only, every node driven, so the DC operating point under RSTX is defined.
* Captures Q on CKD rising; RSTX high clears it (D = 0, DB = 1).
XRB  RSTX clrb VDDL VSS ectl_inv
XQ1  qd   qb2   qa  VDDL VSS ectl_nand2
XQ2  qa  ckd  clrb qb2   VDDL VSS ectl_nand3
XQ3  qb2   ckd  qd   qc   VDDL VSS ectl_nand3
XQ4  qc   Q    clrb qd   VDDL VSS ectl_nand3
XQ5  qb2   qbi  qi   VDDL VSS ectl_nand2
XQ6  qi   qc   clrb qbi  VDDL VSS ectl_nand3
* output drivers (DAC enables, the BS shifter: ~50 fF each)
XDDB qi   DB   VDDL VSS ectl_inv wn=1u wp=2u
XDD  qbi  D    VDDL VSS ectl_inv wn=1u wp=2u

* estimated wire loads on the long nets
XW1  P1   VSS  cparasitic c=10f
XW2  P2   VSS  cparasitic c=10f
XW3  P1E  VSS  cparasitic c=10f
XW4  P2E  VSS  cparasitic c=10f
XW5  D    VSS  cparasitic c=10f
XW6  DB   VSS  cparasitic c=10f
.ends erita_ctrl
