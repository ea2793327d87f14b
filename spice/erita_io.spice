* erita_io: the VDDL rail, up-shifters for CLK, TM, RST and the BS down-shifter; doc/blocks.md.
.subckt erita_io VDD VSS VDDD VDDL CLK TM RST D CK TMX TMXB RSTX BS

* ---- helpers -------------------------------------------------------------------------
* HV inverter (VDDL or VDDD supply)
.subckt eio_hinv a y vp vn wn=1u wp=2u
XP y a vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XN y a vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends eio_hinv
* LV inverter on VDDD, sg13g2_inv_1 sizes
.subckt eio_linv a y vp vn
XP y a vp vp sg13_lv_pmos w=1.12u l=0.13u ng=1
XN y a vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends eio_linv
* up-shifter: in (VDDD levels) -> outn = not in, at VDDL levels (node a of the pair)
.subckt eio_up in outn vddd vddl vss
XI  in   inb  vddd vss  eio_linv
* wide NMOS (4/0.6 um, ~100 uA at slow with 1.08 V of gate drive) against narrow long
* PMOS (0.5/1 um, ~15 uA): the pair flips at every corner within a few ns
XN1 outn in   vss  vss  sg13_hv_nmos w=4u l=0.6u ng=1
XN2 pb   inb  vss  vss  sg13_hv_nmos w=4u l=0.6u ng=1
XP1 outn pb   vddl vddl sg13_hv_pmos w=0.5u l=1u ng=1
XP2 pb   outn vddl vddl sg13_hv_pmos w=0.5u l=1u ng=1
.ends eio_up

* ---- VDDL rail -----------------------------------------------------------------------
* 100/0.5 um PMOS (20 fingers): Vsg ~ 0.85-0.9 V at slow with ~100 uA, so VDDL >= 2.1 V
XPR  VDDL VDDL VDD  VDD  sg13_hv_pmos w=100u l=0.5u ng=20
* bleed and clamp: 3 x 20/0.6 um diodes; ~1 uA at slow, ~20 uA at typical, ~100 uA at fast
XNR1 VDDL VDDL cl1  VSS  sg13_hv_nmos w=20u l=0.6u ng=4
XNR2 cl1  cl1  cl2  VSS  sg13_hv_nmos w=20u l=0.6u ng=4
XNR3 cl2  cl2  VSS  VSS  sg13_hv_nmos w=20u l=0.6u ng=4
* decoupling: 5 pF cmim (57.7 um square)
XCR  VDDL VSS  cap_cmim w=57.7u l=57.7u

* ---- up-shifters ---------------------------------------------------------------------
XUC  CLK  ckn  VDDD VDDL VSS eio_up
XUT  TM   tmn  VDDD VDDL VSS eio_up
XUR  RST  rsn  VDDD VDDL VSS eio_up
XBC  ckn  CK   VDDL VSS eio_hinv
XBT  tmn  TMX  VDDL VSS eio_hinv
XBTB TMX  TMXB VDDL VSS eio_hinv
XBR  rsn  RSTX VDDL VSS eio_hinv

* ---- down-shifter for BS -------------------------------------------------------------
* HV inverter on VDDD: 2/0.5 um PMOS (Vsg = VDDD, ~0.35 V overdrive at slow) and
* 1/0.6 um NMOS; then an LV inverter (inv_1 sizes) restores BS = D
XDS  D    bsn  VDDD VSS eio_hinv wn=1u wp=2u
XDB  bsn  BS   VDDD VSS eio_linv

* estimated wire loads
XW1  CK   VSS  cparasitic c=5f
XW2  RSTX VSS  cparasitic c=10f
XW3  TMX  VSS  cparasitic c=10f
XW4  TMXB VSS  cparasitic c=10f
XW5  BS   VSS  cparasitic c=5f
.ends erita_io
