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

## Whole modulator (erita_top) in ngspice
1. **"Timestep too small" within the first microseconds**, naming an npn13G2 of the cell (the
   first VBIC instance in the list) or a node of the clock inputs, at clock edges; the DC
   operating point fails gmin and source stepping and ends in ngspice's transient operating point.
   Runs by hand in a scratch folder, typical 25 C unless said, 6 us of the modulator deck:
   - with `set ngdebug` the io and ctrl blocks alone show a node going to NaN just before the
     failure, first in the DC Newton iterations and again at a clock edge; with only HV devices
     left (LV inverters and the bench's stdcell load swapped for HV ones, rppd for ideal
     resistors) the NaN stays, so it comes from the PSP103 MOS model on some Newton iterate. Once
     a NaN is in the solution every smaller step fails the same way (`itl4=100` changes nothing).
   - the io and ctrl blocks run clean with VDDL an ideal source and fail with VDDL from the
     PMOS diode, or from a 3 kohm resistor: the rail as a solved node is enough.
   - options that moved the failure but did not remove it: reltol 1e-3 (fails at the first
     step), 3e-4, 1e-5 (DC point fails); gmin 1e-10, rshunt 1e9, abstol 1e-9 and 1e-10, vntol,
     trtol 20-40, chgtol, pivtol and pivrel, trap, KLU or Sparse, cshunt 1e-15; an npn copy
     without its internal resistances; 1 pF on the cell's VN node (worse).
   - what carried 6 us at typical: a maximum step of 1 ns or 0.5 ns, or cshunt 10 fF (the
     ngspice option that puts a capacitor on every node, PSP's internal nodes too), or
     backward Euler (maxord = 1, 140 s per simulated us).
   Cause as far as found: on some Newton iterate the PSP103 model returns NaN (the runs do not
   show at which bias, and whether the compiled model limits its terminal voltages was not
   checked); the switching logic on a solved rail is enough to reach such an iterate. The kit's
   repository has the same symptom open ("Convergence issues in transient simulation with
   switched HBT devices"). Fix so far: see the modulator deck's options and the README.
2. **Run time.** About 2300 accepted time points per simulated microsecond (about 30 s per us on
   one thread), 90 % of them within 20 ns of the clock and phase edges; the same with reltol
   4e-3. 440 PSP devices, each with seven internal nodes, and about 2 ms a Newton iteration: a
   whole-modulator run of 138.8 us takes over an hour, against the 8 minutes the plan assumed.
3. **Density 10 % below the model** (0.4420 against 0.494, typical 25 C, the whole run by hand).
   A 22 us run with zero-volt probes in series with the cell and with DAC1: DAC1 gives 1.540 pC
   per '1' (C_ref·(VREF + VCM) = 1.54 pC, right), but the cell delivers 1.366 uA into X1 against
   1.518 uA at a still VN. X1 dips to -0.16..-0.19 V on every clock whose bit is 0, and to
   +0.06..0.09 V when DAC1 fires. The lowest point comes 283 ns into the clock, a few ns after
   P2 rises, and V1 falls by about 0.6 V in the 3 ns before it (1.56 to 0.96 V in clock 22):
   P2 is when C_s2, its plate precharged to VSS, is switched onto V1, and C_int1 carries V1's
   step straight onto X1 before OTA1 recovers. (Read from the probe run's waveforms; C_s2 was
   not removed in a run to confirm it.) The
   cell does not hold its current through those kicks. Fix to make (not done yet): take C_s2's
   sample without a step on V1 (precharge to VCM or a held V1 copy, or split C_s2's sampling
   from OTA1's output), and re-run; DR-3's 0.2 V floor for X1 is missed as well.
4. **Operating point fails at -40 C** (first CI run, modulator_temps): "Transient op failed,
   timestep too small" at typical -40 C and at fast -40 and 25 C, before the transient starts;
   the modulator bench at typical 25 C and modulator_temps at slow ran into their 60 minutes.
   Not fixed yet.
