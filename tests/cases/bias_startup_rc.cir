bias_startup stand-in: a constant-gm core of known design value whose current lags its supply
* Square-law PMOS replicas, beta = 100 uA/V^2, |Vt| = 0.5 V, at 12.5 uA and 12.5/4 uA; R = 20 kohm,
* K = 4: the design current 2/(beta R^2)*(1 - 1/sqrt(K))^2 = 12.5 uA. The core carries
* ISET*(1 + S*(V(X)/vdd - 1)), V(X) = VDD through RC = TAU: 0.5962 % from final at 21 us for
* TAU = 4 us. Supplies: 33 uA in the bias, 330 and 165 uA in the OTAs; start-up Vgs 0.3 V.
.param vdd=3.3 iset=12.5u tau=4u s=1
.subckt lag_bias vdd vss vcm
EX xs vss vdd vss 1
RX xs x 1k
CX x vss {tau/1k}
BNRS nrs vss v=v(vdd) - 20k*{iset}*(1 + {s}*(v(x)/{vdd} - 1))
RL vdd vss 100k
BVCM vcm vss v=0.4
VNBN nbn vss 0.9
VNST nst vss 1.2
.ends
Vdds vsrc 0 dc {vdd} pwl(0 0 1u {vdd})
Rs vsrc vdd 1
Vmb vdd vddb 0
Vm1 vdd vdd1 0
Vm2 vdd vdd2 0
Xb vddb 0 vcm lag_bias
RO1 vdd1 0 10k
RO2 vdd2 0 20k
* replica of the core resistor at VDD and VDD - 0.2 V
Vra nra 0 {vdd}
Vrb nrb 0 {vdd-0.2}
RREP nra nrb 20k
* replicas of the unit PMOS, diode-connected at 12.5 uA and 12.5/4 uA
Vpa npa 0 {vdd}
BMA npa nga i=50u*max(v(npa, nga) - 0.5, 0)^2
Ira nga 0 12.5u
BMB npa ngb i=50u*max(v(npa, ngb) - 0.5, 0)^2
Irb ngb 0 3.125u
RGA npa nga 1g
RGB npa ngb 1g
