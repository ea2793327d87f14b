* stand-in header for model.gradient's tests: no kit; npn13G2 and rppd replaced by
* behavioural stand-ins whose answer is known
.temp 25
.param vdd=3.3
* a unit carries i0*(T/298.15)*(1 + k*dtemp) from collector to emitter
.subckt npn13g2 c b e s nx=1 selft=0 dtemp=0 i0=0.5u k=0
B1 c e I = i0*(temper+273.15)/298.15*(1+k*dtemp)
.ends
* the replica R: 108.9 kohm, no temperature coefficient
.subckt rppd p n s w=2u l=1u b=0 ps=0.18u
R1 p n 108.9k
.ends
