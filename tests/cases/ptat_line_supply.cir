ptat_line stand-in: a cell current of known supply dependence, I = I0*(1 + A*(VP - 3.0)^2 + K*(VP - 3.3))
.param i0=1.5u a=0 k=0.01 vdd=3.3
.subckt supply_cell vp vn vss
BCELL vp vn i={i0}*(1 + {a}*(v(vp) - 3.0)^2 + {k}*(v(vp) - 3.3))
.ends
VP  vp 0 dc {vdd}
VN  vn 0 dc 0.45
XDUT vp vn 0 supply_cell
* 109 kohm with 0.5 uA: the design current at 25 C is 1.497 uA
IRR 0 rr dc 0.5u
RRR rr 0 109k
BTK tk 0 v=temper+273.15
.temp 25
