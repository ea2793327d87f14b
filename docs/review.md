# Design review table

The faults found in the plan (DR-1 to DR-15, the plan's design review) with the fix each one
has in the circuits, and the run or test that covers it here, or "not yet" and why. A run is
named by its bench as `signoff run` or `signoff sim signoff/erita.toml BENCH` runs it; figures
are from the schematic unless said. The README's results table holds the figures themselves.

| DR | fault | fix as built | run or test that covers it |
|---|---|---|---|
| 1 | first integrator had no valid DC level | DAC2 (0.47 pF) fires on D-bar and takes charge; the fixed branch DACB (0.12 pF) centres V1; the branch sign is set by its phase wiring (`erita_dac` parameter `ph`); C_int1 = 3.2 pF = 3.3 C_ref | `make swings` (model/loop.py, bit by bit): V1 and V2 means and extremes for µ = 0.25 to 0.85; tests `test_loop_*`. The modulator deck prints `v1_min_v v1_max_v v2_min_v v2_max_v`: V1 0.88–1.97 V, V2 0.44–1.62 V in the one whole run at typical, 25 C (by hand). Slow and fast: `modulator_temps` is configured at every corner, but no run there has completed (signoff/pending: density_rising). |
| 2 | VCM was the return path of the sensor current | every SC bottom plate precharges to VSS (`erita_dac`: XBV on the early phase); VCM = VREF/3 from a divider that feeds gates and its 6 pF cmim only (`erita_bias`) | rows model_agreement and density_rising (`modulator_temps`), `modulator_share_c` printed at typical: both pending; the run by hand missed agreement by 0.052 (design notes). |
| 3 | X1 kicked below VSS on every '1' | DAC1 (`slow=1`): its X-side switch turns on through a current-starved driver (about 30 ns) and its IN side falls to VSS through a 12 kΩ rppd (about 15 ns), so both plate edges are rate-limited; the cell's internal nodes ride on VB, a Vbe above VN, except OUTB, GF, the quad and the start-up leg, and its compensation cap is referred to VP | modulator deck prints `x1_min_v` and `x1_max_v`: −0.199 V and 0.447 V in the run by hand at typical, so the 0.2 V floor is missed (design notes: C_s2's step on V1). Not yet: the bench that drives the cell's V− with the simulated X1 waveform (signoff/pending: `cell_x1_waveform`). |
| 4 | test-mode dump switch leaked; V− jumped on a mode change | both test paths are T-switches whose middle node goes to VCM when off; the dump node sits on a 20/0.6 µm diode-connected HV NMOS (`erita_top`) | not yet: the leakage run at fast, 125 C and the TM 1→0 change followed by RST need `make testmode` (signoff/pending: `testmode`). |
| 5 | nothing reset the integrators or qualified the code | RST (1.2 V, up-shifted) shorts C_int1 and C_int2 (XRS1, XRS2) and clears the bit register (`erita_ctrl`); the rule for its length is in the datasheet (Reset) | the modulator deck starts under RST. Not yet: the clock-gap variant and the decimator's reset test (signoff/pending: `reset_first_code`, `erita_dec`). |
| 6 | HV gates over the 3.3 V rating at 3.6 V | VDDL rail (`erita_io`: PMOS diode from VDD, three-NMOS bleed and clamp, 5 pF) for every rail-to-rail gate; CLK, TM, RST up-shifted from 1.2 V; HV NMOS L ≥ 0.6 µm, PMOS L ≥ 0.5 µm in every block | `io_tran` prints VDDL at each corner (2.09 V slow to 2.95 V fast in the first runs). Not yet: the whole-circuit run at fast that prints the largest HV \|Vgs\| (signoff/pending: `hv_vgs_run`). |
| 7 | headroom at slow had no margin | VCM = 0.4 V; the cell regulates from 2.45 V across it | row ptat_line at every corner: the bench sweeps VDD 3.0 to 3.6 V with V− at 0.45 V, at −40 and 125 C. |
| 8 | curvature term in code units | the trim applies q to temperature: T = T_lin + q·T_lin·(T_lin − 100), q from `make curvature` at typical (model/curvature.py, generated) | `tests/test_trim.py` (a synthetic curve with a known q, recovered; the same q holding at a 1.21x code scale; a wrong sign failing); row temp_error at typical, slow and fast with 20 mismatch samples. |
| 9 | fast-corner density 0.83 at 125 C | Q_ref = C_ref·(VREF + VCM) = 1.54 pC with the kit's nf; loop shown from µ = 0.25 to 0.85 | `make swings`; row density_rising at fast (`modulator_temps`). |
| 10 | 20 MHz did not settle to 1e-4 in 150 ns; AC bench's load was short | OTA1 at 3 units (336 µA), OTA2 at 2; the AC decks carry C_int, C_s and X's capacitance | rows ota1_* and ota2_* at every corner; own bench `ota1_settle` (slewing and settling of OTA1 in its loop, 1e-4 of the step). |
| 11 | CI time rested on unplanned parallelism | runs start from a DC point under RST (2 µs); modulator_temps runs its three temperatures at once; the planted fault aims at `ptat_startup` | the README records the wall time of one whole-modulator run and of CI. |
| 12 | agreement window and the modulator's share | `modulator_temps` prints `modulator_share_c`, the transistor circuit minus the cell-derived model in °C, at every corner it runs | `modulator_temps` at typical. The model's offset, gain and kick terms are not built yet (signoff/pending: `model`). |
| 13 | DAC ports did not close | `erita_dac` takes P1E and P2E; its bottom-plate switches open on the early phases, before the top-plate switches | own bench `dac_tran`: charge per cycle against C·(VREF + VCM) at each corner; rows model_agreement and density_rising. |
| 14 | comparator decision against the non-overlap gap | comparator strobed by CKC at the start of P1; the register, clocked mid-P1, has one output D driving DAC1, DAC2 (through DB) and BS | own benches `cmp_tran` (decision time) and `ctrl_tran` (gap ≥ 10 ns, early phases, register timing); the modulator deck at slow is configured inside `modulator_temps`, but no run at slow has completed. The own benches are run with `signoff sim`, not by CI (signoff/pending: own_rows). |
| 15 | flicker noise missing; mismatch mislabelled | budget wording as in the architecture | not yet: the `model` bench with .noise from 1 Hz (signoff/pending: rows temp_noise, temp_noise_32us). |
