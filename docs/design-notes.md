# Design notes: failures met and their fixes

Each entry: what failed, in which run, its cause and the fix. Schematic runs unless said.

## erita_ptat (PTAT cell)
1. **Slow start at slow, -40 C.** First cut (start-up leg 0.3/200 um, 2 pF compensation): 0.40 %
   left at 21 us in `ptat_startup`. Cause: OUTB slews only at I(Q8) - I(Q1), about 90 nA.
   Fix: leg 0.3/100 um and 1.44 pF; start-up to 1 % in 12.8 us worst.
2. **Start-up leg into VB never started the cell** (err_pct 85-96 %). Cause: VC stayed low, the
   NMOS cascodes were never biased and the npn collectors sat in saturation. Fix: the leg feeds
   VC; its current still reaches VB and the summing diode QS through ND.
3. **Kicker start-up circuits** pulling OUTB down (four variants) started the cell in 3-5 us but
   stopped ngspice with "timestep too small" (25-35 uA overshoot, VB rising before VC) and one
   latched off at -40 C through body effect. Fix: dropped; the plain leg kept.
4. **Loop probe.** A zero-volt source in the cell would be an ideal element in LVS. Fix: a
   5.2 kohm rppd (RG) in series with MF's gate; `ptat_loop` injects on its two nets.
5. **DC operating point does not converge unaided** (singular matrix at MF's gate, silent fall-back
   to a transient solution). Fix: `.nodeset` initial guesses in `ptat_line`, `ptat_loop` and the
   model's corner runs, a DC sweep of the supply from 0 V in `ptat_startup`; every solution is
   checked against the design value I_T(T) with R measured on a replica.

## erita_bias, erita_ota
1. **bias_startup ran at VDD = 0 and never ramped.** Cause: the ramp source had no DC value.
   Fix: `dc {vdd}` for the DC run, reset to 0 before the transient.
2. **VBNC diode drifted hot** (folding node 0.57 V at fast 125 C). Cause: the narrow diode's
   overdrive grew with the bias current. Fix: a replica of the OTA's NMOS cascode on I*R.
3. **OTA sinks 21-27 % below their mirror ratio.** Cause: narrow HV NMOS carry ~40 % more per um
   than wide ones; the tables had only W = 10 um. Fix: tables at W = 1 um too, mirrors built of
   fingers equal to the bias reference finger.
4. **Gain 53-55 dB at 125 C.** Cause: sinks near the edge of saturation (ro 12-33 kohm). Fix:
   L = 2 um sinks, L = 1 um NMOS cascodes: 67-69 dB.
5. **Low output swing** (gain -6 dB at V1 = 0.59 V at slow -40 C, 0.90 V at fast 125 C). Cause:
   NMOS cascodes at gm/ID 10. Fix: gm/ID 16 at the same current: 0.47 V and 0.74 V. Hot corners
   still miss the 0.5 V target (0.68-0.74 V); the loop keeps V1 above 0.73 V.
6. **Slow settling tail from VCM** (84 ns at fast 125 C in `ota1_settle`). Cause: OTA1's input
   pair kicks VCM on each DAC1 step and the divider leaks part of it. Fix: VCM decoupling 3 -> 6 pF.

## Measurement code
1. **The model's corner run stopped on ngspice's "singular matrix" warning**, which ngspice
   recovers from by gmin stepping. Fix: the warning no longer voids the run; instead every cell
   current is checked against its design value (a stuck or latched cell fails).
