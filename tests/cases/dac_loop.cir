dac_tran stand-in: known charges through the ammeters and a known DAC1 IN-side waveform, named as the bench's nodes
* Clock k starts at tck0 + k*tclk; P1E crosses VDDL/2 falling at 231 ns, P2E rising at 256 ns and
* falling at 481 ns into it. D is 1 in clocks 2 and 3, 0 from clock 4: the bench measures
* clock 3 (D = 1) and clock 4 (D = 0). X1, X2 are held by sources; the charges q1 (DAC1, clock
* 3), q0 (DAC1, clock 4), q2a and q2b (C_s2, clocks 3 and 4) are Gaussian current pulses (10 ns)
* 30 ns after P2E's rise. V1 ramps from 1.9 V at 2 us at -0.2 V/us: the cell's path, V(XF) -
* V(X1) = 13.3 mV, carries C_int1 0.2 V/us into X1. On top of the ramp V1 rises by qv1/C_int1
* over 20 ns from 5 ns after P2E's fall in clock 3, DAC1's charge as the node voltages show it
* (by default the ammeter's), and falls back over 20 ns from 50 ns after it, after the charge
* window, so that clock 4's C_s2 sample sees the bare ramp. C_int1 is the deck's:
* the replica's area density (crep1 less 0.04 fF/um of perimeter, over 640 um2) times XCI1's
* 40 x 53.3 um plus its perimeter part: 3.324856 pF for crep1 = 1 pF. The replicas are ideal
* capacitors crep1, crep2. DAC1's IN side (xdac1.tp) in clock 3: VREF - dp1 at the end of
* phase 1, 1.38 V 20 ns after P2E's rise, then a linear fall over 34.5 ns to tpr; its X side
* (xdac1.bp) is X1 + dbp in phase 2.
.param q1=1.61p q0=3f q2a=0.65p q2b=0.6p crep1=1p crep2=0.5p dp1=0.16m tpr=0.2m dbp=0.1m x1v=0.402
* settle=0: the stand-in turns in its first clocks; the deck itself waits design.SETTLE_CLOCKS
.csparam tck0=1u tclk=500n trst=1.2u nclk=12 settle=0
.csparam powerup=0
.param qv1={q1} vrf=13.3m
.param cint={(crep1 - 0.04e-15*2*(20 + 32))/(20*32)*40*53.3 + 0.04e-15*2*(40 + 53.3)}
.param tf1=2.981u
.param tc1=2.786u tc0=3.286u
.subckt dac_stub x1 vref
VTP tp 0 PWL(0 0 2.6u 0 2.61u {1.2 - dp1} 2.74u {1.2 - dp1} 2.776u 1.38 2.8105u {tpr} 2.99u {tpr} 3.0u 0)
VBP bp 0 PWL(0 0 2.756u 0 2.776u {x1v + dbp} 2.99u {x1v + dbp} 3.0u 0)
.ends
VDL vddl 0 2.5
VCM vcm 0 0.4
VREF vref 0 1.2
VP1E p1e 0 PULSE(0 2.5 1.009u 2n 2n 219n 500n)
VP2E p2e 0 PULSE(0 2.5 1.255u 2n 2n 223n 500n)
VD d 0 PWL(0 0 2.1u 0 2.102u 2.5 3.1u 2.5 3.102u 0)
BV1 v1 0 V=1.9 - 0.2e6*(time - 2u) + {qv1/cint}*(min(max((time - {tf1} - 5n)/20n, 0), 1)
+ - min(max((time - {tf1} - 50n)/20n, 0), 1))
VX1 x1 0 {x1v}
VXF xf 0 {x1v + vrf}
VX2 x2 0 0.401
VAM1 x1 x1a 0
BQ1 x1a 0 I={q1}/(10n*1.7724539)*exp(-((time - {tc1})/10n)*((time - {tc1})/10n)) + {q0}/(10n*1.7724539)*exp(-((time - {tc0})/10n)*((time - {tc0})/10n))
VAM2 x2c x2 0
BQ2 0 x2c I={q2a}/(10n*1.7724539)*exp(-((time - {tc1})/10n)*((time - {tc1})/10n)) + {q2b}/(10n*1.7724539)*exp(-((time - {tc0})/10n)*((time - {tc0})/10n))
XDAC1 x1 vref dac_stub
VCR1 cr1 0 PWL(0 0 2u 0 3u 1.6)
CR1 cr1 0 {crep1}
VCR2 cr2 0 PWL(0 0 2u 0 3u 1.6)
CR2 cr2 0 {crep2}
.tran 0.2n 4u 0 0.2n
