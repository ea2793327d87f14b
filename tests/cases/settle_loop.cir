ota1_settle stand-in: a clocked integrator output with known settling, named as erita_top's nodes
* Clock k starts at tck0 + k*tclk (0.5 us + k*500 ns); P2E crosses VDDL/2 rising at 256 ns and
* falling at 481 ns into it. D: 1 in clock 4 only, so the first turn is clock 5 and the bench
* measures clock 4 (D = 1) and clock 5 (D = 0). W = 1.5 V + sw*t steps by a1 with time constant
* tau1 at P2E's rise in clock 4 and dips by b0, recovering with tau0, in clock 5. The filter's
* current into X1 is it plus ik*(exp(-t/tauf) - exp(-t/taur)) from clock 4's P2E rise; XF - X1 is
* it times rf, and V1 = W - Q_F/cint. X1 = VCM + 2 mV with dips c1 (clock 4, 30 ns after P2E's
* rise) and c0 (clock 5), a bump e0 (clock 5, 120 ns), a 0.2 V dip at 2.4 us and a 0.2 V bump at
* 3.57 us, outside the measured clocks. Replicas: rf and cint as plain R and C.
.param a1=0.48 tau1=8n b0=20m tau0=6n sw=20e3 c1=60m c0=40m e0=5m x2off=2m
.param it=2u ik=1.5u tauf=100n taur=5n rf=19.9k cint=3.2p
* settle=0: the stand-in turns in clock 5; the deck itself waits design.SETTLE_CLOCKS
.csparam tck0=0.5u tclk=500n trst=1.5u nclk=12 settle=0
.param tr1=2.756u tr0=3.256u
.subckt settle_top vref
VDL vddl 0 2.5
VCM vcm 0 0.4
VP2E p2e 0 PULSE(0 2.5 1.255u 2n 2n 223n 500n)
VD d 0 PWL(0 0 2.6u 0 2.602u 2.5 3.1u 2.5 3.102u 0)
BW w 0 V=1.5 + {sw}*time + {a1}*(1 - exp(-max(time - {tr1}, 0)/{tau1})) - {b0}*exp(-max(time - {tr0}, 0)/{tau0})*u(time - {tr0})
BQ qf 0 V={it}*time + {ik}*u(time - {tr1})*({tauf}*(1 - exp(-max(time - {tr1}, 0)/{tauf})) - {taur}*(1 - exp(-max(time - {tr1}, 0)/{taur})))
BV1 v1 0 V=v(w) - v(qf)/{cint}
BX1 x1 0 V=0.402 - {c1}*exp(-((time - {tr1} - 30n)/10n)*((time - {tr1} - 30n)/10n)) - {c0}*exp(-((time - {tr0} - 30n)/10n)*((time - {tr0} - 30n)/10n)) + {e0}*exp(-((time - {tr0} - 120n)/10n)*((time - {tr0} - 120n)/10n)) - 0.2*exp(-((time - 2.4u)/10n)*((time - 2.4u)/10n)) + 0.2*exp(-((time - 3.57u)/10n)*((time - 3.57u)/10n))
BXF xf 0 V=v(x1) + {rf}*({it} + {ik}*u(time - {tr1})*(exp(-max(time - {tr1}, 0)/{tauf}) - exp(-max(time - {tr1}, 0)/{taur})))
VX2 x2 0 {0.4 + x2off}
.ends
VREF vref 0 1.2
XDUT vref settle_top
VRFA rfa 0 0.4
IRF 0 rfb 2u
RRF rfb rfa {rf}
VCR cr 0 PWL(0 0 0.1u 0 0.4u 1.6)
CCR cr 0 {cint}
.tran 0.2n 4u 0 0.2n
