* erita_dac: one parasitic-insensitive switched-capacitor branch (architecture: blocks and
* ports; DR-1, DR-2, DR-3, DR-13), switches and gating on VDDL (DR-6).
*
* The cap's X side ("bottom plate" in the switched-capacitor sense) goes to VSS on P1E
* and to X (the integrator's virtual ground, ~0.4 V) on P2E; its IN side goes to IN in
* the phase at port P1 and to VSS in the phase at port P2, only while EN is high:
*   ph=1, wired P1->P1, P2->P2: IN on P1, VSS on P2: takes C*(IN+V_X) from X each cycle
*   ph=2, wired P2->P1, P2B->P1B, P1->P2, P1B->P2B (P1E, P2E as they are): VSS on P1, IN
*         on P2: gives C*(IN-V_X) to X each cycle
* The IN-side order is topology and a parameter can't select it here (the sign-off
* netlister hoists .if lines out of their blocks), so the sign is set by the wiring of
* the phase ports. The gating is symmetric in P1/P2 for that: the IN side closes to IN
* or to VSS only while the X side is held by one of its switches ("held"), and opens
* after it. ph stays on the line as a guard: ph must be 1 with P1 on port P1 and is
* 2 only with the swapped wiring; a value other than 1 or 2 stops the simulation.
* With EN low both sides sit at VSS all cycle and the X switch never closes: no charge
* moves. EN changes once a cycle, mid-P1 (the bit register): ph=1 then charges or empties
* the cap in the rest of P1 with the X side at VSS; ph=2 is at VSS in P1 either way; so a
* change leaves no residue. The IN-side transmission gate and VSS switch are
* break-before-make.
* slow=1 (DAC1): the X switch turns on through a current-starved driver (long-L PMOS
* pull-up) and the IN side goes to VSS through a 12 kohm resistor (sizes scaled by slow,
* one topology), so in P2 the X side joins X over ~30 ns and the IN side falls from VREF
* with a ~15 ns time constant; OTA1 can follow (X1 kick, DR-3). Turn-off stays fast. P1B and P2B are not used: the gating makes its own complements.
* The cmim's PLUS (the MIM top plate, the side with the smaller parasitic to substrate)
* faces X; MINUS (the Metal5 plate over the substrate) faces the driven IN side.

* ---- gates (HV; NMOS L = 0.6 um, PMOS L = 0.5 um) --------------------------------------
.subckt edac_inv a y vp vn wn=0.5u wp=1u lgp=0.5u
XP y a vp vp sg13_hv_pmos w={wp} l={lgp} ng=1
XN y a vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends edac_inv
* starved inverter: two series PMOS (single PMOS 20-40 um long stalled the simulator at
* slow, -40 C)
.subckt edac_sinv a y vp vn wn=1u wp=2u lgp=0.5u
XP1 s1 a vp vp sg13_hv_pmos w={wp} l={lgp} ng=1
XP2 y  a s1 vp sg13_hv_pmos w={wp} l={lgp} ng=1
XN  y  a vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends edac_sinv
.subckt edac_nand2 a b y vp vn
XP1 y a vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XP2 y b vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XN1 y a s1 vn sg13_hv_nmos w=1u l=0.6u ng=1
XN2 s1 b vn vn sg13_hv_nmos w=1u l=0.6u ng=1
.ends edac_nand2
.subckt edac_nand3 a b c y vp vn
XP1 y a vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XP2 y b vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XP3 y c vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XN1 y a s1 vn sg13_hv_nmos w=1.5u l=0.6u ng=1
XN2 s1 b s2 vn sg13_hv_nmos w=1.5u l=0.6u ng=1
XN3 s2 c vn vn sg13_hv_nmos w=1.5u l=0.6u ng=1
.ends edac_nand3
.subckt edac_nor2 a b y vp vn wp=2u lgp=0.5u
XP1 s1 a vp vp sg13_hv_pmos w={wp} l={lgp} ng=1
XP2 y b s1 vp sg13_hv_pmos w={wp} l={lgp} ng=1
XN1 y a vn vn sg13_hv_nmos w=0.5u l=0.6u ng=1
XN2 y b vn vn sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends edac_nor2
* y = NOT(a*b + c)
.subckt edac_aoi21 a b c y vp vn
XP1 s1 a vp vp sg13_hv_pmos w=2u l=0.5u ng=1
XP2 s1 b vp vp sg13_hv_pmos w=2u l=0.5u ng=1
XP3 y  c s1 vp sg13_hv_pmos w=2u l=0.5u ng=1
XN1 y  a s2 vn sg13_hv_nmos w=1u l=0.6u ng=1
XN2 s2 b vn vn sg13_hv_nmos w=1u l=0.6u ng=1
XN3 y  c vn vn sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends edac_aoi21

* ---- the branch ------------------------------------------------------------------------
.subckt erita_dac VDDL VSS IN X P1 P1B P2 P2B P1E P2E EN cw=20u cl=32u ph=1 slow=0
* X side: bvss (to VSS) = P1E or not EN; bx (to X) = P2E and EN
XI1  EN   enb  VDDL VSS edac_inv
XI2  P1E  p1eb VDDL VSS edac_inv
XG1  p1eb EN   bvss VDDL VSS edac_nand2
XG2  P2E  EN   bxb  VDDL VSS edac_nand2
* slow=1: current-starved pull-up (two 0.5/10 um PMOS in series, ~1 uA into ~10 fF): bx
* rises over ~30 ns; slow=0: 2/0.5 um
XI3  bxb  bx   VDDL VSS edac_sinv wn=1u wp={2u - 1.5u*slow} lgp={0.5u + 9.5u*slow}
* held: the X side is on VSS or on X (its switch gates, as driven)
XG7  bvss bx   nheld VDDL VSS edac_nor2
XI6  nheld held VDDL VSS edac_inv
* requests: rin low = IN side to IN (port P1 phase, held, EN); rvss low = IN side to VSS
* (port P2 phase and held, or EN low)
XG3  P1   held EN   rin  VDDL VSS edac_nand3
XG4  P2   held enb  rvss VDDL VSS edac_aoi21
* tin: transmission gate on; tvss: VSS switch on; each waits for the other to be off
XG5  rin  tvss tin  VDDL VSS edac_nor2
XI4  tin  tinb VDDL VSS edac_inv wn=2u wp=2u
XI5  tinb tin2 VDDL VSS edac_inv
XG6  rvss tin2 tvss VDDL VSS edac_nor2
* ---- switches
* IN side to IN: transmission gate (IN spans 0.5-2.4 V). At slow, VDDL 2.15 V, IN = 1.2 V
* the NMOS is off (body effect) and the PMOS (bulk at VDDL) has ~0.25 V of overdrive:
* 10/0.5 um keeps tau ~ 8 ns with the 1 kohm source, so C_ref charges to 1e-4 in the
* ~130 ns left of P1 after EN rises (a 4 um PMOS left 1.4e-3 there, dac_tran slow)
* (guard: ph = 1 or 2 keeps the NMOS width; any other value makes it negative)
XSN  IN   tin  tp   VSS  sg13_hv_nmos w={4u*(1 - 2*(ph - 1)*(ph - 2))} l=0.6u ng=1
XSP  IN   tinb tp   VDDL sg13_hv_pmos w=10u l=0.5u ng=2
* IN side to VSS: 2/0.6 um switch in series with an rppd resistor, 1 square (260 ohm)
* for slow=0, 46 squares (12 kohm) for slow=1: the IN side of C_ref then falls from VREF
* with tau ~ 15 ns (12 kohm and the switch, 0.96 pF; the rate limit of DR-3) and
* settles to 1e-4 within ~150 ns of P2. A long-L, current-limited switch instead (6/8 um)
* dumped ~190 fC of channel charge into the floating cap pair when it opened at the end
* of P2, pulling the X side below VSS (q_err 0.07 % -> 0.34 %, dac_tran typical).
XSV  tp   tvss vsr  VSS  sg13_hv_nmos w=2u l=0.6u ng=1
XRV  vsr  VSS  VSS  rppd w=0.5u l={0.5u + 22.6u*slow}
* X side to VSS and to X: Vgs = VDDL - 0.4 V; 1.5/0.6 um (~2 kohm at slow) keeps the
* channel charge (~3 fC, signal independent) small against Q_ref = 1.5 pC
XBV  bp   bvss VSS  VSS  sg13_hv_nmos w=1.5u l=0.6u ng=1
XBX  bp   bx   X    VSS  sg13_hv_nmos w=1.5u l=0.6u ng=1
* the capacitor: PLUS (MIM top) to the X side
XC   bp   tp   cap_cmim w={cw} l={cl}
* estimated wire loads: Metal5 plate to substrate ~0.008 fF/um2; X-side routing 2 fF
XCPT tp   VSS  cparasitic c={0.008e-15*cw*cl*1e12}
XCPB bp   VSS  cparasitic c=2f
.ends erita_dac
