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

7. **Phase margin 16-38 deg in phase 1** (R-1; `ota1_ac`, `ota2_ac` rebuilt to run every switch
   state). Cause: in phase 1 the outputs are nearly unloaded (the branch caps sit at VSS or behind
   their rppd), so the loop crosses unity at 200-305 MHz, into the folding and mirror nodes' lag.
   A plain load cap could not hold both 55 deg and 20 MHz over the states (35 MHz left for OTA2
   in phase 2, D = 0, slow, -40 C). Fix: an output R-C per unit (0.25 pF cmim and 5 kohm rppd,
   zero near 127 MHz): every state >= 70.8 deg and >= 67 MHz at all corners and temperatures.
8. **Loop-sign check at 1 Hz failed hot**: leakage on X1 makes the integrator lossy below about
   100 Hz, so the loop's phase at 1 Hz read +78 deg. Fix: the check is made at 1 kHz.

## Measurement code
1. **The model's corner run stopped on ngspice's "singular matrix" warning**, which ngspice
   recovers from by gmin stepping. Fix: the warning no longer voids the run; instead every cell
   current is checked against its design value (a stuck or latched cell fails).
2. **An open C_ref passed the corner runs** (read as 0 F). Fix: C_ref must lie within 25 % of
   1.5 fF/um2 times DAC1's area.
3. **The trim read wrong points from a descending sweep** (`np.interp` needs ascending x). Fix:
   the trim points are found on a sorted, checked sweep that must hold 0 and 100 C.
4. **`1.2.3` read as 1.2** (the figure pattern stopped at a word boundary). Fix: the whole value
   must be one number, or the figure is garbled and `need()` fails.
5. **Failed measurements printed stand-ins** (0 or 100) that a row could judge (R-9). Fix: each
   deck prints an `error:` line and no figure; signoff then reports the row as not measured.

## Whole modulator (erita_top) in ngspice
Runs named "probe" are scratch copies of `benches/modulator.sp` at typical, 25 C, unless said,
cut to a few microseconds; they are not committed.

1. **"Timestep too small" at clock edges** (first landing). With `set ngdebug` the io and ctrl
   blocks alone showed a node going to NaN in Newton iterations at a clock edge; they ran clean
   with VDDL from an ideal source. Options that moved the failure but did not remove it: reltol
   1e-3 to 1e-5, gmin, rshunt, abstol, vntol, trtol 20-40, chgtol, pivtol, trap, KLU or Sparse,
   cshunt 1e-15. The kit's repository has the same symptom open ("Convergence issues in
   transient simulation with switched HBT devices"). Read since in ngspice's OSDI load routine
   (not run): the kit's OSDI devices are evaluated at the solver's last solution vector, with no
   extrapolation from accepted time points such as the built-in devices make at a new step, so
   a retry after a failed attempt may start from the failed iterate (the transient loop's retry
   code was not read).
   Fix so far: a step ceiling. Probes with the present circuit (8 us): 0.5 ns gives 1,696
   points a clock, 1 ns 1,293 with the same x1_min_v and idd_ma within 0.2 mV and 0.01 %;
   2 ns and 5 ns stop at the first clocks; trtol = 20 and 40 (1,000 and 820 points a clock)
   stopped at 24-26 us in full-length runs at typical and at -40 C. With 1 ns the
   `modulator_temps` runs at typical, -40 C and fast, -40 C stopped at 30.1 and 21.8 us (a
   logic edge each time: CKD's rise, CLK's fall); with 5 fF more on the up-shifter's nodes the
   fast one stopped at 19.1 us instead, and with the VREF node's resistors made ideal (a scratch
   check, not a design) at 17-19 us. The same two decks with a 0.5 ns ceiling ran past 45 us.
   The deck keeps 0.5 ns.
2. **The VREF node went to NaN** (a full-length run at typical, -40 C, 1 ns ceiling, stopped at
   19.09 us; `set ngdebug`: "non-convergence, node vref is nan"). The VREF branches had a
   1-square rppd (0.5 x 0.5 um) in their IN path. With 8 squares the same deck ran past the point
   where it had stopped, with nothing else changed (a control run with 1 square stopped at 19.09 us
   again). Not a proof: a run with a 2 ns ceiling and an ideal resistor there still showed VREF
   at NaN. Fix: no rppd under 8 squares in the switched paths.
3. **Run time.** First landing: 86 minutes for one run (about 1,780 points a clock at a 0.5 ns
   ceiling, about 10 ms a point, with other runs on the machine). Attempts, each recorded by a
   probe: (a) the gating of the four DAC branches moved into one shared block of erita_ctrl: 180
   gating devices became 65 (about 300 MOS in all), 4.8 ms a point, 1,696 points a clock at
   0.5 ns; (b) a 1 ns step ceiling: 1,293 points a clock, but runs at -40 C stopped (entry 1),
   so the ceiling stays 0.5 ns; (c) trtol = 20 or 40 (987 and 823 points a clock) stopped with
   "timestep too small" at -40 C and at typical in full-length runs, so the default stays.
   Left: `modulator_temps` counts 128 clocks at 25 C and 64 at -40 and 125 C, where its rows
   allow; the 15-minute target for one run of 256 counted clocks is missed (pending).
   Where the points go (probe, 1 ns): about 780 a clock in 1-2 ns bursts at the logic's edges
   (CLK edge and the P2 fall; the non-overlap delay and P1; CKD and the register; CLK's fall and
   P1; P2 and the DAC gates; CKD's fall), 25-40 points a nanosecond in each, and about 400 a
   clock at the ceiling in between. A whole run (16 us of supply ramp, 4 clocks under RST, 16
   settling, 256 counted clocks) comes to about 370,000 points.
4. **Density 10 % below the model** (first landing: 0.4420 against 0.494, typical 25 C). Cause:
   C_s2, its IN side precharged to VSS, was switched onto V1 in about 3 ns; V1 fell 0.6 V, C_int1
   carried the step onto X1 (-0.18 V), and the cell then delivered 1.366 uA instead of 1.518 uA
   (probe with zero-volt probes in series, 22 us). Fix (R-3): 77 squares of rppd (20 kohm) in
   C_s2's IN path, tau ~ 10 ns. Probe: X1's lowest point became 0.236 V, then came from other
   branches (next entries).
5. **DAC2 and DACB pulled X2 to -0.3 V, and through C_s2 X1 to 0.24 V** on clocks with D = 0
   (probe, 24 us from the supply ramp). Cause: their IN sides fell from VREF to VSS through one
   square, faster than OTA2 follows; X2's dip pulled C_s2's IN side down and so drew more from
   V1. Fix: 80 squares (DAC2) and 300 (DACB), tau ~ 10 ns each.
6. **DAC1 dipped X1 to 0.25 V** on clocks with D = 1 (probe). Cause: its IN side fell through
   12 kohm (tau ~ 12 ns), drawing up to 110 uA from X1 against OTA1's ~0.8 mS. Fix: 24 kohm
   (X1's lowest point on those clocks 0.31 V). A reviewer then measured the charge left on the
   slower fall: -1.4e-3 of Q_ref at slow, -40 C (and -5.1e-3 with the ss process at 125 C), a
   temperature-dependent gain error. Fix: a second VSS path (10 squares) closed from CKD's fall,
   about 65 ns into P2, to the end of P2.
7. **Operating point failed at -40 C** (first CI run; typical -40 C, fast -40 and 25 C). Causes
   found: the comparator's SR latch had no defined state at DC (RST did not reach it), and with
   the latch cleared the fast -40 C point still failed whenever the DAC branches and the solved
   VDDL rail were both in the circuit (each alone converged). Fix (R-5): RSTX clears the latch,
   and the whole-circuit deck starts from a supply ramp under RST (all sources 0 V at t = 0, so
   the first point is trivial): VDD, VDDD, VREF ramp in 1 us, CLK starts at 16 us, RST falls at
   18 us. The cell starts in time (ptat_startup: 1 % by 13 us at slow, -40 C).
8. **The loop winds up after RST at fast, 125 C** (`ota1_settle` run and a probe): RST shorts
   C_int1, so V1 starts at VCM, below OTA1's output range; at mu near 0.8 V1 climbs back only
   about 0.1 V a '1' clock, X1 rises to 0.95 V meanwhile, and the loop first turns about 25
   clocks after RST. With 16 settling clocks the counted window began inside this. Fix: 32
   settling clocks (model/design.py). Not fixed: a reset that leaves V1 inside its range.
9. **Floating mid-nodes between series long-L PMOS** (`hv_stress`, fast): the node between the
   two 0.5/10 um PMOS of BX1's current-starved pull-up went to -11.2 V in 0.15 ns at BX1's rise,
   and the one inside the cell's start-up leg (two 0.3/50 um) to -8.7 V during the supply ramp;
   2 fF more on them still left -3.3 V. Whether the PSP model or the node's missing capacitance
   is to blame was not settled. Fix: one device each (0.5/20 um and 0.3/100 um).
10. **e1 and e2 in erita_ctrl overshoot VDDL by 0.63 V** (`hv_stress`, fast, 125 C): the fast
   edge of b1 (b2) couples through the long-L delay inverters' gate capacitance; XF1 and XF2 then
   see 3.55 V |Vgs|, over the 3.3 V rating. Not fixed yet (pending: hv_vgs).
11. **The cell loses charge when X1 is kicked** (DR-3; `cell_x1`: the cell with its V- driven by
   X1's waveform from a whole-circuit run against V- held at VCM): -0.96 % at slow, -40 C,
   -0.37 % at slow, 125 C, -0.26 % at typical, 125 C; the cell's own VDD charge drops by the same
   amount, so it delivers less rather than leaking. Fix: 20 kohm rppd between the T-switch and
   X1 and 5 pF on VNC (scratch runs: slow, -40 C -0.06 %; typical, 125 C -0.04 % with the cap
   alone). Then CI read +0.318 % at typical, 125 C: the bench probed on X1's side of the filter
   over 10 clocks, so it counted C_F times V_NC's change over the window (1 mV is 0.05 %) (R-14).
   Fix: the probe at the cell's own VN pin, over the 64 counted clocks of `modulator_temps`'
   runs at -40 and 125 C, whose X1 waveform it takes: -0.029 / -0.003 % (typical, -40 / 125 C),
   -0.015 / -0.002 % (slow), -0.023 / -0.009 % (fast). The cell deck's DC point at slow, 125 C
   failed from ptat_line's fixed guesses (the solver's fallback, then "timestep too small" on
   GA), and at slow, -40 C it took the fallback: it now starts from the whole-circuit run's
   power-up state on its own transistor nodes, erita_io's inner nodes left out (the power-up
   holds RST high, the cell deck RST low; with them the point still fell back). Figures from
   the cell runs of model/cell_x1.py on the X1 waveforms of `modulator_temps`' runs at each
   corner, extracted cell.
12. **The comparator has +5.4 to +8.1 mV of systematic offset on its real inputs** (`cmp_tran`),
   and VREF falls to about 0.90 V some 1.5 ns after the decision when DAC1 starts charging (the
   25 ns RC on VREFC does not hold through that). Left: the offset only moves V2's mean, and the
   decision (2 ns) ends before the dip.
13. **The VREF node went to NaN in `ctrl_tran`** at fast with a 1 ns ceiling, at the register's
   edge (the same failure as entry 1), and in CI `cmp_tran` (3.09 us) and `dac_tran` (10.09 us)
   stopped the same way at fast. Fix: 0.5 ns in every bench that switches the logic.
14. **The planted start-up fault voided its row instead of failing it** (CI): with R-9 an off DC
   point printed no figure, and signoff counts a run with no value as an error, not a catch.
   Fix: when the current at 21 us is also below half the design value, `ptat_startup` prints
   err_pct against the design value (the faulted copy: 100 % in all six runs).
15. **The cell filter broke `ota1_settle`'s step check** (CI): its 5 pF gives part of DAC1's
   charge back over ~100 ns, so V1's step in phase 2 reads 7 % short and V1 still moves at the
   end of the phase. Fix: the check runs on W = V1 + Q_F/C_int1, where Q_F is the charge that
   entered X1 through the filter's rppd, ∫(V(XF) − V(X1))/R_F, with R_F and C_int1 from
   replicas in the same run: W's step is 0.479 V against DAC1's 0.480 V, and its final line fits
   to 2 µV (`signoff sim signoff/erita.toml ota1_settle --corner typical`). Then measured:
   165.6 / 174.9 / 156.2 ns (typical / slow / fast) against the 150 ns target (entry 19).
16. **The clocked runs spent their supply ramp at the clocked step ceiling** (R-16): a
   transient's step ceiling holds for the whole run, so each whole-circuit run spent its 16 µs
   ramp under RST at 0.5 ns, about 32,000 points (the price of 19 clocks), and 2 µs more before
   RST fell. Fix: a power-up run of the same circuit (`benches/powerup.sp`: supplies from zero
   under RST, CLK low, 16 µs at a 20 ns ceiling, about 1,100 points, `wrnodev`), then the clocked
   deck's DC point by Newton from its last node voltages as nodesets (`model/whole.py`), with CLK
   from 0.5 µs and RST falling at 1.5 µs. The first try stopped at once: KLU refused a nodeset on
   the bias divider's tap, between two r3_cmc resistors ("the needed element doesn't exist in
   the matrix", then "doAnalyses: out of memory"). Nodesets now go on the nodes a transistor
   touches only (193 of 275); a node between passives is fixed by the linear network round it.
   Both starts once at typical, 25 C, 128 counted clocks (`modulator_temps`' 25 C run on the
   extracted cell, and the deck of 2f35b30 with its ramp, run by hand on the same header and
   cells): density 0.490967 both, idd
   0.633365 against 0.633351 mA, X1 0.3267–0.4130 V against 0.3266–0.4132 V; 279,640 points
   against 313,659. The power-up's VCM was 2.8 mV short of its DC value at 16 µs (the old start
   counted its clocks on that); the DC start has it settled.
17. **The cell check's waveform cost minutes** (`modulator_temps`, typical, −40 C): X1's waveform
   over 64 clocks as a PWL of the run's own 115,000 points made each point a breakpoint, 7
   minutes for a cell run. Fix: the points within 0.1 mV of the waveform (Ramer–Douglas–Peucker,
   8,745 points; 0.1 mV on the 5 pF filter is 0.5 fC, 1e-5 of the window's charge): the same
   charge to six digits (3.79127e-11 C) in 48 s.
18. **`ptat_startup`'s transient began from its sources' DC values** (R-5): with `dc {vdd}
   pwl(0 0 …)` ngspice solves a transient's first point with the dc value, so the "start from
   zero" began at full supply, by gmin stepping. `uic` from zero instead stopped at its first
   step on the npn ("timestep too small") at slow, −40 C and fast, 125 C. Fix: the sources' dc
   values are set to 0 V for the transient (`alter`), where zero is the only solution, and back
   to the supplies for the DC reference, which Newton now finds from the cell's intended state
   (nodesets, as `ptat_line`) in place of a sweep from 0 V whose first point fell back to the
   transient operating point at −40 C. The planted start-up fault still reads 100 % (slow,
   −40 and 125 C, a patched copy).
19. **OTA1 settles in 156–175 ns, not 150** (`ota1_settle`, entry 15): the tail is C_s2's
   IN-side plate charging through its 77-square rppd (20 kΩ, about 18 ns, the R-3 rate limit),
   whose current loads V1, so OTA1 holds an input error to supply it; at 150 ns the plate is
   still 2.16 mV from its end (a scratch run at typical). OTA1's own loop crosses at 98–143 MHz
   with 80° or more. Attempts, each run at the three corners in a scratch copy
   (`signoff sim signoff/erita.toml ota1_settle --corner C`): (1) VBNC decoupling ×4: no
   change; (2) C_s2's IN-side rppd 77 → 38 squares: the '0' clock fell to 62–75 ns, the '1'
   clock only to 157.1 / 164.6 / 151.0 ns, and X1's floor to 0.29 V; (3) 69 of the 77 squares
   bypassed by a transmission gate on TF1 (from about 65 ns into P2, '1' clocks): 155.4 ns
   typical, 151.4 ns fast, and at slow the power-up stopped ("timestep too small" on the cell's
   npn at 0.5 µs), no figure. So C_s2 is not the late tail: with its time constant halved or
   bypassed the last 40 ns are unchanged (42 / 39, 24 / 22.5, 11.3 / 10.7 µV at 160 / 170 /
   180 ns, typical). Splitting W's tail: it is X1's own drift times 1.33 (one plus X1's shunt
   capacitance over C_int1), and X1's drift is the filter current's departure from its line
   times OTA1's 1/gm (1.7 kohm typical, 1.5 kohm fast): the filter gives charge back into X1
   through all of phase 2 and OTA1 holds an input error of I_F/gm to carry it; W removes the
   charge, not that error. Not fixed (pending: ota1_settle_time, best 156.2–174.9 ns as
   landed); next: OTA1's input-pair gm, or a smaller X1 kick on '1' clocks.
20. **`ota1_settle` stopped at fast, 125 C with a 1 ns ceiling** ("timestep too small" 1.1 µs
   after RST, as entry 1). Fix: 0.5 ns, as the other whole-circuit decks.
21. **`dac_tran` judged its charge on a step-dependent integral** (R-15): `integ(i(vam1))` sums
   nanosecond current spikes that Gear's steps resolve differently; it moved 0.010–0.017 %
   between 0.5 and 0.25 ns ceilings (typical and fast), a sixth of the ±0.1 % limit. Fix: the
   charge from X1's node, S = C_int1 (X1 − V1) + C_w1·X1, less the cell's charge through the
   filter's rppd, C_int1 from the replica cmim's measured density: it moves at most 0.003 %
   between the two ceilings. The miss of `dac1_charge` (+0.11 to +0.14 %) stays: it is the
   circuit's, about 2 fC a '1' (the X side's parasitics and XBV's channel charge), a constant
   that the 0/100 C trim removes; its drift from −40 to 125 C (`dac1_charge_drift`) is within
   ±0.05 % (−0.048 % at fast).

22. **HV gates past 3.3 V on every clock at fast** (R-12). BX1's one 0.5/20 µm pull-up dumped
   its channel charge into 15–20 fF until a junction clamped it at VDDL + 0.6 V, and the
   4/3 µm delay inverters XE1/XE2 coupled b1's edge onto XF1/XF2's gates (e1/e2 at VDDL +
   0.63 V, both nodes also 0.45–0.6 V below VSS): 3.61 V |Vgs| at fast, 125 C. Fix: slow
   edges from a current source in series with a minimum-size switch (`ectl_slow`), delays from
   a 40 kΩ rppd into 150 fF and minimum inverters. The erita_ctrl and DAC devices then peaked
   at 3.18 V (`hv_stress`, fast, 125 C, before that deck was retired; 3.20 V at −40 C). The
   long-L gates left on RC nodes (XH1, XH3) are harmless: each node's cmim swamps the coupling.
23. **A VDDL current source needs a bias of its own** (R-20): VBP and VBPC refer to VDD,
   0.65–0.9 V above VDDL. Fix: a 1.5/2 µm NMOS sink on VBN (about 1 µA) into a 2/2 µm PMOS
   diode on VDDL, held by 150 fF, mirrored 1:1 into each slow edge. BX1 rises (10–90 %) in
   25.7 / 29.9 / 20.0 ns (typical / slow / fast, `ctrl_tran`; 54 ns at fast before).
24. **DAC IN-side plates below VSS** (R-19). The main cause was not BV pulling the X level
   through a floating capacitor, as the review read it, but the IN-side switch opening onto a
   capacitor whose X side had already opened: its channel charge took both plates 0.3–0.4 V
   down for the whole 20 ns gap, and TV closed at P1E alone (the review's suggestion) still
   left about −0.37 V, since TV's 24–78 kΩ rate limit cannot hold the plate against BV's
   2 kΩ. Fix: TV stays closed from CK's rise until its TI has closed, and the X side goes to
   VSS on a slow edge after TI. DAC IN plates then stayed above −0.21 V (`hv_stress`, fast).
25. **A preset into X1 alone does not land the loop** (R-13). The plan's preset (about 2 pF from
   VREF into X1, V1 ≈ 1.4 V) leaves V2 at VCM, 0.8 V below its range: the register decides 0
   for several clocks, each taking µ·0.48 V off V1, and at µ = 0.85 V1 winds down past OTA1's
   floor again. The loop model (`make swings`: `model/loop.py`, reset_settling, µ = 0.25..0.9)
   gives 60 clocks with no preset (V1 to −0.46 V), 37 with 2 pF into X1 alone (V1 to 0.10 V)
   and 6 with 2 pF into X1 and 1 pF into X2 (9 with both presets 5 % low). Fix: two one-shot
   DAC-cell branches (XPRE1 2 pF, XPRE2 1 pF) on DAC1's gate pattern, fired once; the settling
   count of every whole-circuit run went from 32 to 10 clocks.
26. **The preset's clock depended on the phase of RST's fall** (found by the review of the
   preset). With the integrators released by RSTX itself and the one-shot armed at CKD, an RST
   falling after CKD's rise in P1 let a whole clock integrate with D = 0 before the preset: in a
   run with RST falling on CLK's falling edge (fast, 125 C) V1 fell to 0.11 V, V2 rose to
   2.16 V and the loop took 15 clocks against 10; a release racing a CKD edge could make the
   two one-shot flops disagree (no preset, or two). Fix: erita_ctrl releases the integrators
   itself (RSI = not na, na set by the first CKD after RST's fall), and pre = na and not nb (nb
   is na one CKD later): the loop always starts mid-P1 with the preset in the next P2, and pre
   is one clock wide whichever edge na takes. `reset_cases` releases RST on CLK's falling edge
   and 100 ns into P1.
27. **The whole-circuit power-up stopped with the centroid array** ("timestep too small" on a Q8
   unit 0.3–0.4 µs into the 1 µs ramp, fast, −40 C, `modulator_temps` and `dac_tran`): sixteen
   Q8 units at half the current each. A 5 ns step ceiling finished that deck in a scratch run but
   stopped again on the next netlist (the `signoff run` of the reset changes, at 0.43 µs); a
   2 µs ramp finished both (at 5 and at 20 ns). Fix: the three power-up decks ramp over 2 µs at a
   5 ns ceiling (about 3,400 points); the nine corner and temperature power-ups of erita_top all
   finished (scratch runs of the deck). The start-up rows keep their own 1 µs ramp.
28. **Newton from the power-up state failed at fast, 25 C** (the `signoff run` of the reset
   changes: gmin and source stepping failed, then the transient fallback, which is an error).
   The power-up leaves a NAND stack's middle node wherever the ramp's coupling put it (1.39 V in
   the flops' NAND3 stacks) while at DC only leakage sets it (0.035 V); as nodesets, such
   values made the first Newton fail, and leaving out any one of four groups of nodesets let it
   pass, so the failure was marginal. Fix: no nodeset on the nodes inside logic gates (a
   subcircuit of at most eight MOS and nothing else; `model/whole.py`, gate_internal): the
   same state then converged at fast 25 C (after dynamic gmin stepping) and at the five other
   corner and temperature states tried, by plain Newton.
29. **Starts that failed in the `.ci/run` of 6a241a1**, after notes 27 and 28: `dac_tran`'s
   clocked run at typical, 25 C found no operating point from its power-up state, its power-up
   at fast, -40 C stopped at 2.6 µs ("timestep too small" on the same Q8 unit as note 27);
   `ota1_ac` and `ota2_ac`'s power-up transients stopped at slow, -40 C and fast, 125 C;
   `tm_leak`'s operating point failed at fast; `ctrl_tran` at slow saw none of its edges. The
   first three involve the extracted centroid array's npn in a ramp or an operating point; their
   causes were not found yet, and the rows stand in signoff/pending, "not measured". `tm_leak`'s
   was the bench's own: it held the reset flops' outputs at 2 V by .ic, below VDDL (2.9 V at
   fast); as nodesets they fell to the cleared state (the reset switch on, which the bench's
   check refused). Fix: .ic at VDDL's level; 0.0517 nA, tm_vcm_load 0.238 nA (signoff sim,
   fast, after the CI).
30. **The cell's cascode NB past the 3.3 V rating with a 1 µs supply ramp at fast** (runs
   outside the benches: the extracted cell alone, and the whole circuit under RST with CLK low).
   At the end of the ramp CC holds OUTB at VP while VC, fed only by the start-up leg with MF cut
   off, is pulled below VSS, so NB's |Vgd| (gate VC, drain OUTB) passes 3.3 V. The stress rows
   read the power-up decks' 2 µs ramp (note 27): 3.17 V in the `.ci/run` of 6a241a1. Not fixed:
   the rating is the project's own and the specification sets none; the README's row states
   the ramp.

## Drawn erita_ptat (layout/erita_ptat.py)
Runs named "core" are `signoff run signoff/erita_ptat.toml --only drc,lvs` on the script's GDS
while it was drawn; "extracted" is the whole `signoff run signoff/erita_ptat.toml`.

1. **The first DRC run found 10 rule groups** (core):
   - NW.e1: the n-well ties sat 0.5 µm inside the well edge, where 0.62 µm is needed.
   - pSD.b: a tie strip sat 0.15 µm from the summing diode's pSD ring.
   - CntB.a/b/h1 and M1.c1: a 37 µm ptap1 PCell makes contact bars that the deck refuses.
   - LU.a: the 100 µm start-up leg had one n-well tie, at one end.
   - M2.b: a notch between a cascode-gate stub and a via pad.

   Fix: wells grown, the strip moved, the project's own tie strips (square contacts every
   0.5 µm), three n-well ties along the leg, and the stub moved. DRC then found nothing.
2. **The first LVS run did not match** (core): the cascode gates' Metal2 bus had been left
   out, and each column's SA/SB strap was joined to nothing across the quad. Fix: the bus, and
   SA and SB tracks in the channel.
3. **The extraction drops the schematic's `selft=0`** (extracted, first run): with the npn13G2
   self-heating network on, the DC point failed at fast, 125 C (after gmin and source stepping
   and the transient fallback). The 3.0–3.6 V sweep also jumped at −40 C (line_pct 8.4 % at
   slow and 229 % at typical, where the operating point itself was right). With `selft=0` put
   back, the same netlist ran at every corner. A slow transient ramp of VP on the self-heating
   netlist (typical, −40 C) gave a 0.0005 % change and a current within 0.01 % of the
   `selft=0` one, so the jump is the DC solver's. Fix: `layout/extracted.py` restores `selft=0`
   (`extracted` key; doc/layout.md).
4. **A planted layout fault whose build runs the extraction is no catch**: `signoff extract`
   refuses a layout that does not match, so the fault's build failed before lvs could judge it.
   Fix: the layout fault rebuilds only the GDS (`make gds`). The start-up fault, which the
   benches must now see on the drawn cell, patches the schematic and the layout alike and
   rebuilds with `make layout`.
5. **The review of the first drawing** (design review LV-1, LV-2): the quad's A halves sat 1.5
   and 6.8 µm from the well edge, with MF beside one of them, and two Q8 units had Metal3 over
   them that the others lacked. Fix: dummy columns at both ends of the quad, MF moved past the
   right one, and Q1's lines moved to the gap between columns.
6. **The OTA benches' DC point failed on the drawn cell** (CI of b8e71b6: `ota1_ac` 6 of 9
   runs, `ota2_ac` 5 of 9, "trouble with" a Q8 npn after gmin and source stepping and the
   transient fallback). Cause: the drawing split each cascode half into two 6 µm fingers, where
   the schematic has 12 µm fingers. The schematic with that split failed the same way at
   typical, −40 C; with 12 µm halves, or the upper devices split alone, it converged. Fix: one
   12 µm finger per cascode half, with an n-well tie at each foot (LU.a). Then `ota1_ac` met 8
   of 9 runs and `ota2_ac` 6 of 9 (`signoff sim` on the drawn cell). At slow, −40 C the first
   npn13G2's substrate node goes to NaN under gmin stepping, and the transient fallback settles
   with X1 0.17 V off VCM. The schematic with its quad split into the drawn halves (12 µm
   cascode fingers) fails the same way there. Nodesets on X1, X2 and VN did not help. Not fixed:
   signoff/erita.toml simulates the cell's schematic until the benches' DC strategy is made
   robust (pending: drawn_core_benches).
7. **Two whole-circuit runs stopped at fast, −40 C with the drawn cell** (same CI):
   `hv_stress` and `modulator_temps` at 23.08 µs, "timestep too small" on Q1. Nothing moved at
   that instant (the cell's nodes within 1 mV over the last 130 ns). The same run went through
   with any one of several changes that do nothing to the circuit: one 14 fF wire capacitor
   removed, the VN capacitors removed, or gmin at 2e-12 in place of 1e-12. So it is a
   numerical event. On the final drawing (entries 6 and 8) the same `hv_stress` run at fast,
   −40 C went through (a scratch copy of the CI run with the new extraction).
8. **The resistor as 19 segments joined in Metal1** left 36 contact ends and 18 metal joins in
   the PTAT loop. Their temperature coefficients differ from the body's, up to ±0.12 % against
   one 836 µm device over the corners (design review LV-4). The extraction also kept 18
   internal nodes and 21 floating body nodes. Fix: one serpentine of the kit's PCell (19
   stripes, 18 bends), with the schematic's R given as the same device (l = 41.775 µm, b = 18,
   the model's leff 836 µm).
9. **The OTA benches' DC point, made independent of the solver's homotopies** (`signoff sim`
   of `ota1_ac` and `ota2_ac` on the drawn cell while it was built). At slow, −40 C the
   solver's dynamic gmin steps stall near gmin = 1.5e-8 S. A run with `gshunt` = 2e-8 S shows
   why: there the cell sits in its zero-current state (VB 0.39 V against 1.17 V) and the
   comparator's latch in the other state. The cell's start-up leg (63 nA at its lowest, by the
   cell's comments) cannot lift the cell against the shunts, and that branch of solutions ends
   as gmin falls. Source stepping stalls the same way at 15-20 % of the supplies with `rshunt`,
   and at 0 % without it. Newton from a schematic solution's value at every named node (150
   nodesets) converged at once; the subsets tried (the cell's, the OTAs', the bias's and the
   DACs' nodes, alone or in groups) did not. Fix: the benches find their start themselves. A
   20 µs power-up transient from zero (uic, every source ramped over 2 µs, the holds at 1 nH)
   gives every free node's value. These go into the nodesets through parameters (`ns_k`,
   alterparam, reset). Newton then starts from there, and each next switch state starts from
   the point of the one before. Both benches then met their rows in all 18 runs on the drawn
   cell. Two variants were tried first and failed: ngspice's own transient operating point
   (`optran`, ramped) stopped with "timestep too small" at 25 C, and re-solving only the states
   whose point was off leaves an ngspice error in the log, which voids the run. Left: on the
   schematic cell the power-up transient stops at its first step ("timestep too small" on Q1)
   at some hot runs (typical and fast, 125 C); the cause was not found. Those are
   `--schematic` runs by hand, which no row uses.
   `tests/test_ota_states.py` checks that the nodesets and the node list agree.
10. **`ptat_loop` at slow, −40 C on the drawn cell read another operating point** (the CI of
   e20d223). There the DC point for RG fell back to ngspice's transient operating point (signoff
   noted it), RG read 5686 Ω against 5672 Ω on the schematic, and the loop gain at 0.01 Hz was
   52 dB against 87 dB. The phase margin (72.2°) was close to the schematic's. Fix: the same
   start as entry 9, on the cell's ten named nodes: a 40 µs power-up transient (uic, VP ramped
   over 2 µs, VN held at 0.45 V; with VN ramped as well, the first time step failed at slow and
   fast, 125 C), then Newton. On the drawn cell all nine runs then used Newton, with 87.2 dB and
   5672.4 Ω at slow, −40 C, as on the schematic. On the schematic cell the transient's first
   step still fails at fast, 125 C (runs by hand only).
11. **What the extraction moved** (CI-d, the `.ci/run` of ffbb450, against the CI of bb22d1c on
   the schematic cell). The cell's loop phase margin fell from 69.0–73.7° to 67.2–72.3° (lowest
   at fast, 125 C). The extraction adds about 50 fF on GA (32 fF of it to VP: the quad's gate
   bus and the cascode-gate lines in Metal2) and about 30 fF on OUTB. Against the quad's gate
   capacitance of 0.45 pF, which sets the loop's second pole, that is about 10 % more. By
   estimate that pole moves down about as much, which is worth 1.5–2° at a 0.3–0.4 MHz
   crossing. This is a reading of the extracted capacitances; no run isolated it. The
   temperature error after trim went from at most 0.256 C to at most 0.269 C (60 samples
   each), which is within the sample spread. `cell_x1_charge` at typical, 125 C barely moved
   (+0.31 % to +0.318 %). The start-up residual fell from ≤ 0.014 % (schematic, CI of 564339e) to
   ≤ 0.004 %; that change was not looked into, and both are far inside 1 %. The OTA rows and
   the supply current read the same to the digits printed. Model agreement went from 0.00075
   to 0.001, a fifth of its limit; that change was not looked into either.
12. **QS sat off the npn centroid** (R-11): 20 µm left of Q1, the array's centre, while QS's
   current follows its own temperature about 20 times faster than the cell's. The gradient
   bench (`gradient`: each npn unit's `dtemp` from its drawn emitter position, ±10 K/mm along x
   and y, the I_T shift over the cell's own dI_T/dT) read −0.109 / −0.103 / −0.114 C per K/mm
   along x (typical / slow / fast, extracted), five times the 0.02 budget. Fix: Q1 and QS as two
   units each and Q8 as sixteen, point-symmetric in a 5 × 4 core with a ring of 22 dummies, the
   same metal over every unit: the bench reads 0.0000 at every corner (below 1e-7), and
   0.005 C per K/mm rms, 0.012 at most, over 20 mismatch samples at typical (run by hand with
   the temp_error sample headers). Core area 139.4 × 102.3 µm (14,261 µm², was 13,982).
13. **The new array's first DRC run**: pSD.b (the tie band 0.22 µm from the units' pSD) and
   Cnt.b (the band's contacts against the side strips'). Fix: the band 0.345 µm from both rows,
   ended at the side strips and joined by Metal1.
14. **`ptat_loop`'s power-up failed at 125 C on every corner with the centroid array**: under
   `uic` ngspice starts the transient from the `.nodeset` values, with VP at 0 V. Fix: no
   nodeset during the power-up; the −40 and 25 C figures did not move.
15. **temp_error rose from 0.22 to 0.60 C at typical** (0.217 / 0.269 / 0.169 → 0.596 / 0.681 /
   0.521 C, 20 samples, extracted), all of it at 125 C: the collectors' leakage to the substrate
   (1.7 nA for the twenty units at 125 C, typical) enters through Q8's sixteen collectors
   against Q1's two, and the loop equalises C1's and C8's currents, so the leakage difference
   moves I_T; the centroid doubled it. A leakage balance (fourteen dummy units with every
   terminal on C1) gave 0.141 C in a scratch run without mismatch, drawn and through DRC and
   LVS, but the cell's operating point then needed source stepping in most `ptat_line` runs and
   the transient fallback in three of nine: taken out, open. The curvature term refitted on the
   new cell (`make curvature`: q 1.214e-4 → 1.062e-4): at most 0.548 / 0.633 / 0.473 C, and
   an untrimmed spread of 0.46–137 C, over the 60 samples (`signoff sim` of temp_error at each
   corner on 43494aa). Until then the README and datasheet still gave the first drawing's
   figures (at most 0.27 C; 2.7–221 C untrimmed).

