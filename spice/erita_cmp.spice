* erita_cmp: StrongARM comparator with a NOR SR latch on VDDL (Q = 1 when INP > INN); doc/blocks.md.
.subckt erita_cmp VDDL VSS INP INN CK RSTX Q QB
* tail switch: sized so the pair, not the tail, sets the current (Vds ~ 0.1 V)
XMT  tail CK   VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1
* NMOS input pair: common mode 1.2 V is 0.5 V above Vth at ss -40 C (0.70 V), so
* the pair keeps overdrive at slow. W*L = 4 um2: sigma(Vos) ~ 7 mV*um*sqrt(2)/sqrt(4)
* = 5 mV from the kit's HV NMOS mismatch (a second-order loop tolerates that: it only
* shifts V2's mean); twice the area halves sigma but doubles the kickback charge
* (gate and channel charge drawn from V2 at each strobe edge, ~27 fC here).
XM1  a    INP  tail VSS  sg13_hv_nmos w=4u l=1u ng=2
XM2  b    INN  tail VSS  sg13_hv_nmos w=4u l=1u ng=2
* cross-coupled NMOS: regeneration gm; small so the pair's imbalance dominates
XM3  om   op   a    VSS  sg13_hv_nmos w=2u l=0.6u ng=1
XM4  op   om   b    VSS  sg13_hv_nmos w=2u l=0.6u ng=1
* cross-coupled PMOS: restore the winning side to VDDL, no static current after deciding
XM5  om   op   VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XM6  op   om   VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
* precharge of outputs and internal nodes (no memory from the last decision)
XP1  om   CK   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XP2  op   CK   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XP3  a    CK   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XP4  b    CK   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
* equal, state-independent loads on om/op: one inverter each (a NAND latch on om/op
* loads them with state-dependent Miller capacitance: 5 mV of hysteresis, seen in
* cmp_tran); the inverters' outputs set (so) and reset (ro) a NOR latch
XIA1 so   om   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XIA2 so   om   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XIB1 ro   op   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XIB2 ro   op   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
* NOR SR latch: Q = NOR(ro, QB, RSTX), QB = NOR(so, Q); series PMOS doubled. RSTX clears it,
* so the DC point under RST has the latch defined (R-5)
XSA1 sa   ro   VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XSA5 sr   RSTX sa   VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XSA2 Q    QB   sr   VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XSA3 Q    ro   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XSA4 Q    QB   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XSA6 Q    RSTX VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XSB1 sb   so   VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XSB2 QB   Q    sb   VDDL sg13_hv_pmos w=2u l=0.5u ng=1
XSB3 QB   so   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XSB4 QB   Q    VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
* estimated wire loads
XC1  om   VSS  cparasitic c=3f
XC2  op   VSS  cparasitic c=3f
XC3  Q    VSS  cparasitic c=3f
XC4  QB   VSS  cparasitic c=3f
.ends erita_cmp
