ptat_loop stand-in: a two-pole loop broken at RG (OUTB -> GF), with the bench's sources
* GF -> N1 -> OUTB inverts (G1, R1, C1 then G2, R2, C2); RG closes the loop and CG loads GF.
* Return ratio of G1: T(s) = g1*R1/(1 + s*R1*C1) * g2*(R2 || C2 || (RG + CG)) / (1 + s*RG*CG):
* 60 dB, unity gain at 578.8 kHz, 59.91 deg of margin. The cell's current is ICELL, into X1.
.subckt twopole vp vn vss
G1 n1 vss gf vss 1m
R1 n1 vss 1meg
C1 n1 vss 238p
G2 vss outb n1 vss 1m
R2 outb vss 1k
C2 outb vss 159p
RG outb gf 5k
CG gf vss 0.1p
ICELL vp vn dc 1.5u
* the cell's other named nodes, which the bench's DC start reads (1 Mohm holders)
RH1 vb vss 1meg
RH2 vc vss 1meg
RH3 c1 vss 1meg
RH4 c8 vss 1meg
RH5 e8 vss 1meg
RH6 ga vss 1meg
RH7 sa vss 1meg
RH8 sb vss 1meg
.ends
* the bench's DC-start parameters
.param use_ns=0 ns_1=0 ns_2=0 ns_3=0 ns_4=0 ns_5=0 ns_6=0 ns_7=0 ns_8=0 ns_9=0 ns_10=0
VP  vp 0 dc 3.3
XDUT vp vnc 0 twopole
* the cell's V- through the filter's 20 kohm to X1, held at VCM
RF vnc x1 20k
VX1 x1 0 dc 0.4
IVZ xdut.outb xdut.gf dc 0 ac 0
IIZ 0 xdut.gf dc 0 ac 0
* 109 kohm with 0.5 uA: the design current at 25 C is 1.497 uA
IRR 0 rr dc 0.5u
RRR rr 0 109k
BTK tk 0 v=temper+273.15
.temp 25
