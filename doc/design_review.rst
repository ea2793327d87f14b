Design review table
===================

Every fault found in Erita's reviews: the plan's (DR-1 to DR-15), the cases on the start-up
checks and the reset (SU-1, RS-1), the review of the first landed circuit (R-1 to R-10), the
second review of the whole circuit and the drawn cell (R-11 to R-21), the review of the reset
preset (RP-1 to RP-13, read against the specification by a reviewer with no part in the change,
with one run of its own: RST released on CLK's falling edge at fast, 125 C), and the
review of the shared DAC gating, rate limits and dump switch (RV-1 to RV-9, read against the
specification by a reviewer with no part in the change, with a few runs of its own), and the
review of the drawn PTAT cell (LV-1 to LV-9, the same way: the layout script, the extraction
step, the faults and doc/layout.md read in full, with DRC, LVS and an RC extraction of its own),
and the documents' claims against the present design (DC-1). A run is
named by its bench as ``signoff sim signoff/erita.toml BENCH --corner C`` (or ``signoff run``)
runs it; figures are schematic unless said. "Pending" points at ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1
     - The first integrator had no valid DC level (V1's mean below OTA1's floor, D stuck).
     - high
     - DAC2 fires on DB and takes charge; DACB centres V1; C_int1 = 3.3 C_ref.
     - ``make swings`` and ``test_loop_*``; the modulator deck prints V1 and V2 ranges
       (``modulator_temps``: ``v1_min_v_*``, ``v1_max_v_*`` at every corner).
   * - DR-2
     - VCM was the return path of the sensor current.
     - high
     - Bottom plates precharge to VSS; VCM = VREF/3 from a divider feeding gates, its cmim and
       the off test paths' middle nodes only.
     - Rows model_agreement and density_rising (``modulator_temps``).
   * - DR-3
     - X1 (the cell's V-) kicked below VSS.
     - high
     - Every branch's IN side moves through rppd (DAC1 92 squares then a late 10-square path,
       C_s2 77, DAC2 80, DACB 300), its X side switching while the IN side floats.
     - Own rows x1_floor, x1_ceiling (``modulator_temps``, every corner; x1_floor_256 of the
       ``modulator`` run was dropped with its 256 counted clocks in CI, R-16); row
       cell_x1_charge (the cell with its V- driven by X1's simulated waveform, -40 and 125 C,
       now in ``modulator_temps``, R-14), which found -0.96 % at slow, -40 C and led to the
       cell filter (20 kohm, 5 pF) in erita_top.
   * - DR-4
     - The test-mode dump switch leaked; V- jumped on a mode change.
     - medium
     - T-switches with their middle nodes to VCM; DUMP held at VCM at TM = 0 (R-4).
     - Rows tm_leak (``tm_leak``: 0.027 nA at fast, 125 C, budget 0.2 nA) and tm_vcm_load;
       the TM 1 to 0 change with RST needs the decimator (pending: ``testmode``).
   * - DR-5
     - Nothing reset the integrators or qualified the code.
     - high
     - RST shorts C_int1, C_int2, clears the register and the comparator's latch.
     - Every whole-circuit run starts under RST. Clock-gap run and decimator reset test:
       pending (``reset_first_code``, ``erita_dec``).
   * - DR-6
     - HV gates over the 3.3 V rating at 3.6 V.
     - high
     - VDDL rail for every rail-to-rail gate; 1.2 V inputs up-shifted; HV L >= 0.6/0.5 um.
     - Rows io_vddl_high, io_vddl_low (``io_tran``); rows hv_vgs, hv_vgd, hv_vgb, npn_vce
       (``hv_stress``: every HV device over a whole-circuit run at fast, -40 and 125 C): 3.55 V
       on two delay inverters of erita_ctrl, pending.
   * - DR-7
     - Headroom at slow had no margin.
     - high
     - VCM = 0.4 V; the cell regulates from 2.45 V across it.
     - Row ptat_line at every corner, -40 to 125 C.
   * - DR-8
     - The curvature term was in code units.
     - medium
     - q applied to temperature: T = T_lin + q T_lin (T_lin - 100).
     - ``tests/test_trim.py``; row temp_error at every corner, 20 mismatch samples.
   * - DR-9
     - Density 0.83 at fast, 125 C.
     - medium
     - Q_ref sized with the kit's nf; the loop shown from mu = 0.25 to 0.85.
     - ``make swings``; row density_rising at fast.
   * - DR-10
     - 20 MHz did not settle to 1e-4 in 150 ns; the AC load was short.
     - high
     - OTA1 3 units, OTA2 2; AC decks carry the whole network in each switch state (R-1).
     - Rows ota1_*, ota2_*; own bench ``ota1_settle`` (R-2).
   * - DR-11
     - CI time rested on unplanned parallelism.
     - medium
     - Whole-circuit runs start from a supply ramp under RST; ``modulator_temps`` runs its
       three temperatures at once and counts 128 clocks (N = 64).
     - The README records one run's time, its points a clock and CI's wall time.
   * - DR-12
     - The agreement window and the modulator's share were unchecked.
     - medium
     - ``modulator_temps`` prints ``modulator_share_c``.
     - ``modulator_temps`` at every corner; the model's offset, gain and kick terms: pending
       (``model``).
   * - DR-13
     - The DAC's bottom-plate switches opened with the top-plate switches.
     - medium
     - The X sides switch on the early phases P1E, P2E; the IN sides two gates later (S1, S2).
     - ``dac_tran`` (charge per cycle against a replica cmim); ``ctrl_tran`` (bottom-plate order).
   * - DR-14
     - The comparator's decision against the non-overlap gap.
     - medium
     - Strobe at the start of P1; one register output D drives DAC1, DAC2 (DB) and BS.
     - ``cmp_tran``, ``ctrl_tran``; ``modulator_temps`` at slow.
   * - DR-15
     - Flicker noise missing; mismatch mislabelled.
     - low
     - Budget wording fixed.
     - Row temp_noise from the model: pending (``model``).
   * - SU-1
     - Start-up benches could pass a cell or bias that never starts (a "final" value read from
       the same stuck transient).
     - high
     - ``ptat_startup`` and ``bias_startup`` compare with a separate DC point checked against
       the design value; a DC point off it prints an ``error:`` line and no figure, except in
       ``ptat_startup`` when the current at 21 us is below half the design value too: the cell
       did not start, and err_pct is measured against the design value (a fault must fail the
       row, not void it).
     - Planted fault ``tests/faults/ptat_startup_leg_open.patch`` must fail ptat_startup;
       ``tests/test_bench_control.py``.
   * - RS-1
     - No minimum RST time: the first valid code can read about 13 C cold.
     - medium
     - The datasheet's Reset section: RST >= 25 us after the supplies and CLK are valid, and
       after a clock gap or a TM change.
     - Pending (``reset_first_code``: needs the decimator).
   * - R-1
     - OTA benches loaded only the heaviest switch state: 39.5 deg in phase 1.
     - high
     - AC decks run phase 1, phase 2 with D = 0, with D = 1 and with DAC1's late path closed,
       on the top's own network; an output R-C (0.25 pF, 5 kohm a unit) on each OTA.
     - Rows ota1_pm, ota2_pm (worst state), every corner and temperature;
       ``tests/test_ota_states.py``.
   * - R-2
     - ``ota1_settle`` drove OTA1 from a PWL and an ideal switch.
     - high
     - Rebuilt on the real DAC branches, erita_ctrl and OTA2.
     - Own row of ``ota1_settle``.
   * - R-3
     - C_s2 drew its sample from V1 in 3 ns: X1 to -0.18 V, density 0.052 low.
     - high
     - 20 kohm rppd in C_s2's IN path (tau ~ 10 ns); the other branches rate-limited too
       (design notes, whole modulator 4 to 6).
     - Own rows x1_floor, x1_ceiling; row model_agreement.
   * - R-4
     - DUMP floated at TM = 0.
     - medium
     - XSDV holds DUMP at VCM on TMXB; the dump device's gate goes to VSS at TM = 0.
     - Row tm_leak (``tm_leak``).
   * - R-5
     - SR latch undefined at DC; the DC point failed at -40 C.
     - high
     - RSTX clears the latch; whole-circuit decks start from a supply ramp under RST.
     - Row density_rising at every corner (``modulator_temps`` runs -40, 25, 125 C).
   * - R-6
     - A whole-modulator run took 86 minutes.
     - medium
     - Shared DAC gating (180 gating devices to 65); a 1 ns step ceiling and trtol 20 or 40
       (each stopped at -40 C, so 0.5 ns stays); ``modulator_temps`` counts 128 clocks at 25 C and
       64 at the ends. Attempts recorded in the design notes; the 15-minute target is missed
       (pending: ``run_time``).
     - The README's wall-time figures; CI's wall time.
   * - R-7
     - Function benches ran on ideal neighbours.
     - high
     - ``cmp_tran``, ``ctrl_tran``, ``io_tran``, ``dac_tran`` rebuilt on erita_io's VDDL,
       the real gating and OTAs, the top's RC.
     - Own rows of those benches.
   * - R-8
     - ``dac_tran`` compared charge with the nominal cmim.
     - medium
     - A replica cmim measured in the same deck.
     - Own row of ``dac_tran`` at every corner.
   * - R-9
     - Failed measurements printed numbers.
     - medium
     - An ``error:`` line and no figure, in every deck and command bench.
     - ``tests/test_bench_control.py``, ``tests/test_measure.py`` (garbled and missing input).
   * - R-10
     - Untested measurements; two tests that could not fail.
     - medium
     - Known-answer cases (a two-pole loop of 59.9 deg in ngspice, lags, stand-in cells),
       both orders, garbled input; the two tests now able to fail.
     - ``tests/`` (pytest).
   * - R-11
     - The summing diode QS sits 20 µm left of the npn array's centre: with QS alone 0.1 K
       warmer I_T moves +0.186 %, about 5 times the whole array's share, so a lateral
       gradient reads several times over and no trim removes it.
     - high
     - Q1 and QS two units each, Q8 sixteen, point-symmetric in a 5 x 4 core with a ring of
       22 dummies and the same metal over every unit (schematic, layout and LVS together); a
       gradient bench on the extracted cell. temp_error rose from 0.22 to 0.60 C (the
       collectors' substrate leakage at 125 C, design notes, drawn cell 15), 0.55 C after the
       curvature refit; a leakage balance was tried and left out (open).
     - Row gradient (``gradient``, project's own, at most 0.02 C per K/mm): -0.109 / -0.103 /
       -0.114 on the old array, 0.0000 on the new at every corner (extracted); 0.005 rms over
       20 mismatch samples by hand. temp_error 0.548 / 0.633 / 0.473 C (20 samples, typical /
       slow / fast). ``signoff run signoff/erita_ptat.toml`` PASS (DRC, LVS, the layout fault).
       ``tests/test_gradient.py``.
   * - R-12
     - HV gates overstressed at fast: BX1's long-channel pull-up and the long-L delay
       inverters before XF1/XF2 push gates 0.3-0.4 V past 3.3 V on every clock.
     - high
     - Slow edges from a VDDL-biased current source through a minimum-size switch
       (``ectl_slow``); the early delays from a 40 kohm rppd into 150 fF with minimum
       inverters. The stress is taken over ``modulator_temps``' power-up and clocked runs at
       -40, 25 and 125 C (75 clocks after RST at fast); the ``hv_stress`` deck is retired.
     - Rows hv_vgs, hv_vgd, hv_vgb, npn_vce (``modulator_temps``, fast): see the README's CI
       figures and ``signoff/pending``. ``tests/test_review_runs.py`` (stress over runs, both
       orders, a run cut short).
   * - R-13
     - The reset leaves V1 and X1 at VCM, below OTA1's output range: at fast, 125 C the loop
       first turns about 25 clocks after RST, with X1 near 0.95 V meanwhile.
     - high
     - Two one-shot preset branches, 2 pF into X1 and 1 pF into X2 (the X1 branch alone leaves
       V2 0.8 V low: 37 clocks in the loop model), fired in the first P2 after the integrators'
       release, which erita_ctrl takes in step with CKD (RSI). Settling clocks 32 -> 10. X1,
       V1, V2 and VCM measured from RST's fall.
     - Rows x1_floor and x1_ceiling from RST's fall, reset_settle and reset_vcm
       (``modulator_temps``), reset_cases_settle and reset_cases_x1_* (``reset_cases``);
       ``make swings`` (the loop model's reset analysis); ``tests/test_after_reset.py``.
   * - R-14
     - ``cell_x1`` probed on X1's side of the 20 kohm / 5 pF cell filter over 10 clocks, so its
       +0.318 % held C_F times V_NC's change over the window (1 mV is 0.05 %).
     - medium
     - The probe at the cell's own VN pin; X1's waveform over the 64 counted clocks of the
       whole-circuit runs that give the densities (``modulator_temps`` at -40 and 125 C), the
       PWL within 0.1 mV of it. The ``cell_x1`` bench is gone; its deck stays.
     - Row cell_x1_charge (``modulator_temps.cell_q_err_pct``) at every corner, met: at most
       0.029 % (typical, -40 C), extracted. ``tests/test_review_runs.py`` (window, PWL
       simplification, the start's node map).
   * - R-15
     - ``dac1_charge`` integrated a spiky Gear current: 0.05 % of step dependence against a
       ±0.1 % limit; the charge's drift over temperature, which the trim cannot remove, was
       not judged.
     - medium
     - The charge from X1's and V1's node voltages on C_int1 (replica-measured), less the
       cell's charge through the filter; the ammeter's integral kept as a cross-check within
       1 %. ``dac_tran`` runs at -40 C, 125 C and the corner's own temperature. A project row,
       dac1_charge_drift (±0.05 %, half the budget). The model's use of the measured charge is
       the model's (pending: model).
     - ``dac_tran`` at typical with 0.5 and 0.25 ns ceilings: +0.1265 / +0.1189 % against
       +0.1278 / +0.1197 % (-40 / 125 C); rows dac1_charge (unmet, pending, +0.11 to +0.14 %)
       and dac1_charge_drift at every corner; ``tests/test_dac_charge.py``.
   * - R-16
     - CI took 85.5 minutes and 454 CPU-minutes: every whole-circuit run spent a 16 µs ramp at
       the 0.5 ns ceiling, ``modulator`` counted 256 clocks for supply_current, ``cell_x1``
       repeated six whole-circuit runs, and ``modulator_temps`` ran three ngspice as one
       scheduler job.
     - high
     - A power-up run at a 20 ns ceiling, then Newton from its state (``model/whole.py``) in
       ``modulator``, ``modulator_temps``, ``dac_tran`` and ``ota1_settle``; ``modulator``
       counts 32 clocks in CI and 256 in ``make sim`` (one deck, ``--at counted=256``); the
       cell check takes the density runs' X1; ``modulator_temps`` runs two ngspice at once
       and ``make test`` gives signoff one job a core less three. The two starts compared once
       (design notes, whole modulator 16). Transient-fallback starts removed from ``dac_tran``
       and ``ptat_startup`` (R-5).
     - ``.ci/run`` prints the wall and CPU minutes of ``make test``; the README records them.
       ``tests/test_whole.py``.
   * - R-17
     - Holding X1 and X2 at VCM under RST pushes the cell current and the branch charges into
       VCM, a gates-only divider: it rises about 40 mV and takes 29-42 clocks to settle.
     - high
     - No switch holds X1 or X2 at VCM: the loops stay closed under RST (XRS1, XRS2 on RSI) and
       the presets land the loop.
     - Row reset_vcm (VCM's largest move from RST's fall, at most 10 mV): 4.3 mV in the first
       preset run (fast, 125 C), 2.9 mV in ``reset_cases`` (typical).
   * - R-18
     - A preset switch on V1 or V2 would fight the OTA output (off at slow on VDDL, or drawing
       about 1 mS times 15-20 mV from OTA1).
     - medium
     - No switch on V1 or V2: the presets are charge into X1 and X2, as the DAC branches.
     - As R-13.
   * - R-19
     - Every DAC IN-side plate falls to about -0.4 V (-0.54 V with X at 0.55 V) for about 1 ns
       at each P2 to P1, forward-biasing its switches' junctions into the substrate.
     - medium
     - Each IN side keeps its VSS path (TV) from CK's rise until its TI has closed, and its X
       side goes to VSS on a slow edge after TI (the main cause was the IN switch opening onto
       a capacitor whose X side had already opened: design notes, whole modulator 24).
     - Row node_min (the lowest node against VSS over the stress runs, at least -0.1 V):
       README's CI figures and ``signoff/pending``.
   * - R-20
     - A slow-edge current source on VDDL gated from VBP (which refers to VDD) is off at slow
       and strong at fast.
     - medium
     - A 1 uA sink on VBN into a PMOS diode on VDDL (erita_ctrl's VBN port), mirrored 1:1 into
       each slow edge.
     - Rows ctrl_bx1_rise and ctrl_bx1_rise_min (``ctrl_tran``, 15-50 ns): 25.7 / 29.9 /
       20.0 ns (typical / slow / fast); ``tests/test_logic_benches.py``.
   * - R-21
     - The first-code runs on transistors do not fit a CI budget (about 48 CPU-minutes each,
       three of them).
     - medium
     - The transistor half in CI: from power-up (``modulator_temps``) and after a TM change and
       a 4 us clock gap (``reset_cases``, RST released on CLK's falling edge and 100 ns into
       P1), 16 clocks each. The decimator and model half, and make targets for the full
       transistor runs, are not built.
     - Rows reset_cases_settle, reset_cases_x1_floor, reset_cases_x1_ceiling; pending:
       ``reset_first_code``.
   * - RV-1
     - After the gating change ``cmp_tran``, ``ctrl_tran`` and ``dac_tran`` used old ports.
     - high
     - Rebuilt (R-7).
     - Their own rows.
   * - RV-2
     - OTA benches copied a DAC1 of 46 squares while the top had 92.
     - high
     - The OTA benches take the top's instance lines.
     - ``tests/test_ota_states.py`` compares them with erita_top.
   * - RV-3
     - DAC1's slower fall left -1.4e-3 of Q_ref at slow, -40 C (-5.1e-3 with ss at 125 C).
     - medium
     - A 10-square VSS path closed from CKD's fall to the end of P2.
     - ``dac_tran`` at every corner.
   * - RV-4
     - The new gate nets had no estimated wire loads.
     - medium
     - ``cparasitic`` of 5 to 10 fF on each.
     - Every whole-circuit run.
   * - RV-5
     - Bottom-plate order rests on two gate delays (about 1 ns at slow, -40 C).
     - low
     - None yet: the order held in every run; the comment now says what it rests on.
     - ``ctrl_tran`` prints the smallest X-off to IN-off delay.
   * - RV-6
     - C_s2's X side pushed to -0.6 V at each P1 start.
     - low
     - 40 squares in C_s2's VSS path.
     - ``hv_stress`` prints every node's extremes; not re-measured for this node alone.
   * - RV-7
     - The dump device with 0.4 V across it draws about 0.24 nA from VCM (about 0.1 mV).
     - low
     - None: 0.03 C, and VCM's divider absorbs it; a series switch would remove it.
     - Row tm_vcm_load (``tm_leak``: 0.24 nA at fast, 125 C).
   * - RV-8
     - When D changes mid-P1, TI1 and TV1 overlap for about 0.3 ns.
     - low
     - None: VREF recovers within the phase; the X side is held at VSS meanwhile.
     - ``dac_tran`` charge per cycle.
   * - RV-9
     - Documents described the old ports and the 2 us start.
     - low
     - README, datasheet and design notes rewritten.
     - This table.
   * - LV-1
     - The quad's two A halves sat 1.5 and 6.8 um from the n-well edge, with MF beside one of
       them. The well-proximity effect is not linear, so the common centroid does not cancel
       it, and the kit's HV MOS model cannot show it. Estimate: 1 mV on one half gives about
       0.3 % on the PTAT current.
     - medium
     - A dummy column at each end (D A B B A D, every terminal on VP), at least 10 um of well
       beyond the A and B halves, and MF moved past the dummy.
     - lvs (shorted dummies dropped) and drc on the new drawing (``signoff run
       signoff/erita_ptat.toml``).
   * - LV-2
     - Q1's emitter (VN) and collector (C1) ran on Metal3 over two Q8 units, and the VSS trunk
       over the left column. Uneven metal over the array (stress) costs tens of uV on the PTAT
       voltage at most.
     - low
     - VN and C1 leave in the gap between the middle and right columns. VSS leaves from the
       tie ring's top strip, and the ring's Metal1 is joined round its corners.
     - The layout picture (doc/erita_ptat_layout.png); lvs.
   * - LV-3
     - Wire resistance in the emitter paths: 74 ohm on E8's side against 22 ohm on VN's (RC
       extraction), 30 to 50 uV at 0.5 uA, a gain error of at most 0.1 %. The signed-off
       netlist is capacitance only.
     - low
     - None: the trim takes the gain error out; what the metal's tempco leaves is under
       0.02 K. doc/layout.md says so.
     - temp_error on the extracted cell (its trim).
   * - LV-4
     - doc/layout.md counted 18 extra contact ends on R (there are 36), and its 0.01 % holds
       only at 27 C, typical.
     - low
     - R redrawn as one serpentine of the kit's PCell (19 stripes, 18 bends, no metal
       joins), and the schematic's R is the same device (l = 41.775 um, b = 18: leff 836 um).
     - lvs; ptat_line and temp_error on the extracted cell.
   * - LV-5
     - Putting selft=0 back on signoff's extraction rested on an unrecorded claim that the
       -40 C jump with self-heating on was the DC solver's.
     - low
     - Recorded: a slow VP ramp on the self-heating netlist (typical, -40 C) gave a 0.0005 %
       line change, and a current within 0.01 % of the selft=0 one. The device heats by about
       4 mK.
     - Design notes, drawn erita_ptat 3; tests/test_extracted.py for the script.
   * - LV-6
     - The planted layout fault (Via1 left out under Q1's collector stack).
     - (check)
     - A realistic slip. Its build is ``make gds`` because ``signoff extract`` refuses a
       layout that does not match.
     - Fault ptat_layout_c1_via_missing, caught by lvs.
   * - LV-7
     - The start-up fault now patches the schematic and the layout alike. There is no record
       yet of it on the extracted cell.
     - low
     - Its build is ``make layout``; the extracted leg reads ``vc VP VP VP``. The benches of
       signoff/erita.toml simulate the schematic for now (pending: drawn_core_benches), so the
       patch's schematic half is what they see.
     - Fault ptat_startup_leg_open in ``signoff run signoff/erita.toml`` (CI).
   * - LV-8
     - CC's bottom plate (Metal5) is OUTB: about 13 fF to VSS, 0.9 % of CC, at the dominant
       pole's node.
     - low
     - None: harmless to the loop (ptat_loop on the extracted cell). To turn over if the cap
       is redrawn.
     - ptat_loop.
   * - LV-9
     - ``make -j test`` could run sign-off before the layout is built.
     - low
     - ``signoff`` depends on ``layout`` in the Makefile.
     - ``make test``.
   * - RP-1
     - The preset's clock depended on the phase of RST's fall: RSTX released the integrators
       and the one-shot waited for CKD, so an RST falling after CKD's rise let a whole clock
       integrate with D = 0 first (the reviewer's run, fast, 125 C, RST on CLK's falling edge:
       V1 to 0.11 V, V2 to 2.16 V, 15 clocks to settle against 10).
     - high
     - erita_ctrl releases the integrators itself on the first CKD after RST's fall (RSI =
       not na), and the preset fires in the P2 that follows.
     - ``reset_cases`` (RST released on CLK's falling edge and 100 ns into P1), rows
       reset_cases_settle and reset_cases_x1_*.
   * - RP-2
     - The settle figure took its reference from the counted clocks, so it could never read
       more than the settling count it checked, and no row judged it.
     - high
     - The reference is the later half of the counted clocks; row reset_settle (at most 10) at
       every corner.
     - ``tests/test_after_reset.py`` (a loop still winding up at the first counted clock).
   * - RP-3
     - The two one-shot flops could disagree when RSTX's release races a CKD edge: no preset,
       or one two clocks wide.
     - medium
     - pre = na and not nb, nb being na one CKD later: one clock wide whichever edge na takes;
       a late na moves RSI and pre together.
     - By construction; not run across the race (ctrl_tran releases RST on a clock edge).
   * - RP-4
     - Ten settling clocks were sized at one corner.
     - medium
     - The loop model over µ = 0.25-0.9 with both presets 5 % low (9 clocks), and the rows
       reset_settle and reset_cases_settle at every corner.
     - ``modulator_temps``, ``reset_cases`` at every corner (README's CI figures).
   * - RP-5
     - ``ota1_settle`` (and ``dac_tran``) measured the loop's first turn after RST, which with
       the presets falls in the preset's tail (clock 5).
     - medium
     - Both decks take the first turn after the settling clocks.
     - ``tests/test_settle.py`` (a turn inside the settling clocks is passed over);
       ``tests/test_whole.py`` (the decks' settle equals the design's).
   * - RP-6
     - BXP rose at full speed, and the preset's 10-square TF closed on a 2 pF plate still at
       0.4 V (a 60-70 µA step into X1; X1 read 0.246 V in ``reset_cases`` at typical).
     - medium
     - BXP on the slow edge (the shared DAC1 gate cell); TF through as many squares as TV.
     - Rows x1_floor and reset_cases_x1_floor.
   * - RP-7
     - TIP = S1 and pre recharges 3 pF from VREF at the start of the next P1, at the
       comparator's strobe; TVP and TIP overlap about 1 ns when pre falls.
     - low
     - None: by the reviewer's estimate VREF dips about 0.4 V for 10 ns and VREFC about 0.1 V,
       while V2 sits at least 0.25 V above VREF, so the decision stands; once after each RST.
     - Not run.
   * - RP-8
     - The spent preset's X switch is a new leak path into X1.
     - low
     - Probed in ``tm_leak`` (its sum now holds XPRE1's X side).
     - Row tm_leak (fast).
   * - RP-9
     - ``ota1_ac`` and ``ota2_ac`` have no switch state with the presets on (2 pF on X1, 1 pF
       on X2, once after RST).
     - low
     - Open: a smaller feedback factor should add margin to a single-stage OTA (estimate).
     - Pending: ``ota_preset_state``.
   * - RP-10
     - V1 dips below OTA1's floor in the first clock, before the preset lands (0.19 V in the
       first preset run); the loop model saw only end-of-clock values.
     - low
     - The release in step with CKD shortens that clock; V1's and V2's per-clock extremes are
       printed by ``modulator_temps`` (v1_min_v and v2_min_v of each run).
     - ``modulator_temps``.
   * - RP-11
     - The after-RST reader and the worst of V1 and V2 in the other order were untested.
     - medium
     - Tests added.
     - ``tests/test_after_reset.py``.
   * - RP-12
     - Records behind the change: 32 settling clocks in the datasheet, stale pending keys, a
       seven-line comment in erita_top, R-13 to R-21 still open in this table.
     - low
     - Updated.
     - This table, doc/datasheet.md, doc/blocks.md, ``signoff/pending``.
   * - RP-13
     - The decimator counts bits from RST's fall, so the settling bits enter the first code
       (ideal model: up to 3.8e-4, 0.24 C); a short RST resets the integrators only partly.
     - low
     - Open, with the decimator (``reset_first_code``); the datasheet asks RST to stay high at
       least one CLK period (and 25 µs after a gap, a TM change or power-up).
     - Pending: ``reset_first_code``.
   * - DC-1
     - README and datasheet gave the first npn array's temp_error, and \|Vgd\| 3.17 V without
       its 2 µs ramp.
     - low
     - temp_error's run on 43494aa; the row states the ramp (design notes, whole modulator 30).
     - README, doc/datasheet.md.
