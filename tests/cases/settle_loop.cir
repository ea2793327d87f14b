ota1_settle stand-in: a clocked integrator output with known settling, named as erita_top's nodes
* Clock k starts at tck0 + k*tclk; P2E crosses VDDL/2 rising at 256 ns and falling at 481 ns into
* it. D: 0 until clock 2, 1 in clocks 2 and 3, 0 from clock 4: the first turn is clock 4, so the
* bench measures clock 3 (D = 1) and clock 4 (D = 0). V1 ramps at s; at P2E's rise in clock 3 it
* steps by a1 with time constant tau1 (error a1*exp(-t/tau1)), in clock 4 it dips by b0 and
* recovers with tau0. X1 = VCM + 2 mV with dips c1 (clock 3, 30 ns after P2E) and c0 (clock 4),
* a bump e0 (clock 4, 120 ns) and a 0.2 V dip in clock 1, outside the measured clocks.
.param a1=0.48 tau1=8n b0=20m tau0=6n s=-0.2e6 c1=60m c0=40m e0=5m x2off=2m
.csparam tck0=1u tclk=500n trst=1.2u nclk=12
.param tr1=2.756u tr0=3.256u
.subckt settle_top vref
VDL vddl 0 2.5
VCM vcm 0 0.4
VP2E p2e 0 PULSE(0 2.5 1.255u 2n 2n 223n 500n)
VD d 0 PWL(0 0 2.1u 0 2.102u 2.5 3.1u 2.5 3.102u 0)
BV1 v1 0 V=1.5 + {s}*time + {a1}*(1 - exp(-max(time - {tr1}, 0)/{tau1})) - {b0}*exp(-max(time - {tr0}, 0)/{tau0})*u(time - {tr0})
BX1 x1 0 V=0.402 - {c1}*exp(-((time - {tr1} - 30n)/10n)*((time - {tr1} - 30n)/10n)) - {c0}*exp(-((time - {tr0} - 30n)/10n)*((time - {tr0} - 30n)/10n)) + {e0}*exp(-((time - {tr0} - 120n)/10n)*((time - {tr0} - 120n)/10n)) - 0.2*exp(-((time - 1.8u)/10n)*((time - 1.8u)/10n))
VX2 x2 0 {0.4 + x2off}
.ends
VREF vref 0 1.2
XDUT vref settle_top
.tran 0.2n 4u 0 0.2n
