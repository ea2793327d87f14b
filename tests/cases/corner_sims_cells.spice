* corner_sims stand-ins for the cell, rppd and cap_cmim, under their names
* I_T = 5 nA/K (1.491 uA at 25 C); rppd 260 ohm/sq with the kit's bend length; cmim 1.5 fF/um2 rising 1e-3/K from 27 C
.subckt erita_ptat vp vn vss
BIT vp vn i=5e-9*(temper+273.15)
* the nodes the deck's .nodeset names
R1 vb vss 1meg
R2 vc vss 1meg
R3 c1 vss 1meg
R4 c8 vss 1meg
R5 e8 vss 1meg
R6 ga vss 1meg
R7 outb vss 1meg
R8 gf vss 1meg
R9 sa vss 1meg
R10 sb vss 1meg
.ends
.subckt rppd p m b w=1e-6 l=1e-6 b=0
R1 p m r={260*((b+1)*l+(2/1.85*(w+6e-9)+0.18e-6)*b)/w}
.ends
.subckt cap_cmim p m w=1e-6 l=1e-6
C1 p m c={1.5e-3*w*l} tc1=1e-3
.ends
