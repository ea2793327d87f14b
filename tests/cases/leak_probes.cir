* tm_leak .control known answer: each probe of the bench carries a set DC current
VDD vdd 0 3.6
VDDL vddl 0 2.9
VD d 0 0
VBX bx1 0 0
VBXP bxp 0 0
VRX rsi 0 0
VCM vcm 0 0.4
VX1 x1 0 0.401
VV1 v1 0 PWL(0 2.6 1.5u 1.4)
* I_T, 2 uA, out of the cell
IT 0 n1 dc 2u
VPT n1 n2 0
RT n2 0 1k
* into XSA3 from MA: 10 pA; into XSD from VNC: 20 pA; into the substrate from the on switches: 5 pA
ISA3 0 n3 dc 10p
VPSA3 n3 n4 0
R3 n4 0 1k
ISD 0 n5 dc 20p
VPSD n5 n6 0
R5 n6 0 1k
ISB 0 n7 dc 5p
VPSAB n7 n8 0
R7 n8 0 1k
* from TPAD into XST1: 1 nA; into X1 from XST2: 30 pA, from XRS1: 40 pA; out of X1 into DAC1: 50 pA
IST1 0 n9 dc 1n
VPST1 n9 n10 0
R9 n10 0 1k
IST2 0 n11 dc 30p
VPST2 n11 n12 0
R11 n12 0 1k
IRS 0 n13 dc 40p
VPRS n13 n14 0
R13 n14 0 1k
IDA 0 n15 dc 50p
VPDA n16 n15 0
R15 n16 0 1k
* out of X1 into the preset branch: 60 pA
IPR 0 n21 dc 60p
VPPR n22 n21 0
R21 n22 0 1k
* into X1 through the on switches: I_T less the three diverted paths, 1.999965 uA
IXA 0 n17 dc 1.999965u
VPXA n17 n18 0
R17 n18 0 1k
* drawn from VCM by the dump path: 0.3 nA
IDV 0 n19 dc 0.3n
VPDV n19 n20 0
R19 n20 0 1k
.tran 10n 1.5u
