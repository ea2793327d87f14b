ptat_startup stand-in: a cell current that follows its supply through a first-order lag TAU
* I = I0*(1 + S*(V(X)/vdd - 1)), V(X) = VP through RC = TAU: S = 1 rises to I0, S = -1 falls to it.
* After the 1 us ramp, |I(t)/I0 - 1| = (TAU/1us)*(exp(1us/TAU) - 1)*exp(-t/TAU): 0.5962 % at
* 21 us for TAU = 4 us.
.param i0=1.5u tau=4u s=1 vdd=3.3
.subckt lag_cell vp vn vss
EX xs vss vp vss 1
RX xs x 1k
CX x vss {tau/1k}
BCELL vp vn i={i0}*(1 + {s}*(v(x)/{vdd} - 1))
.ends
VSUP vs 0 dc {vdd} pwl(0 0 1u {vdd})
RS   vs vp 10
VN   vn 0 dc 0.45
XDUT vp vn 0 lag_cell
* 109 kohm with 0.5 uA: the design current at 25 C is 1.497 uA
IRR 0 rr dc 0.5u
RRR rr 0 109k
BTK tk 0 v=temper+273.15
.csparam vddv={vdd}
.temp 25
