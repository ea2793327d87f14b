# Erita

Erita is a temperature-to-digital IP for the hotspots of an accelerator die, in IHP SG13G2. A
two-terminal PTAT current cell on the AD590 principle (nine unit npn13G2 at emitter ratio 1:8,
a cross-connected HV PMOS quad, HV NMOS cascodes, a 109 kΩ rppd resistor) feeds its current,
about 1.5 µA at 25 C, into a second-order charge-balance ΔΣ modulator (two folded-cascode
OTAs, a StrongARM comparator, cmim charge DACs on a 2 MHz clock). The bitstream's density is the
ratio of PTAT charge to reference charge; a sinc2 decimator (N = 128) is to give a code every
64 µs, within ±2.0 C after trim over −40 to 125 C, from a 3.0–3.6 V supply.

Built: every analog block as hand-written transistor netlists, the control logic on
transistors, the whole modulator on transistors at every corner, benches for every transistor
row of the specification and for each switched block, the drawn PTAT cell (`make core`: KLayout
with the kit's PCells, DRC, LVS, extraction, its rows on the extracted cell; doc/layout.md),
and CI with `signoff`; every bench that holds the PTAT cell simulates its extraction. Not built
yet: the decimator and its flow, the model beyond its first equation, and test mode. They are
listed in `signoff/pending`.

## Block diagram

```
 VDD 3.0-3.6 V ──┬──────────────┬──────────────────────────┬──────────────┐
           ┌─────┴─────┐  ┌─────┴─────┐ VBP VBPC VBNC VBN ┌─┴─────────┐ ┌──┴────────────┐
           │erita_ptat │  │erita_bias │ VCM = VREF/3      │ erita_io  │ │ erita_ctrl    │ phases, strobe CKC,
           │ VP     VN │  └───────────┘ (gates only)      │ VDDL rail,│─┤ bit register, │ D/DB, and the gates
           └─────┬─────┘                                  │ shifters  │ │ DAC gates     │ of all four DAC
 T-switches (TM) │ I_T ≈ 1.5 µA                           └─┬───────┬─┘ └───────────────┘ branches
                 │      C_int1 3.2 pF      C_int2 2 pF      │       └─► BS (VDDD) ─► decimator (not built)
          X1 ────┴──┬────┤├───┐     X2 ──┬──┤├──┐           │
  DAC1 0.96 pF ─►   └─ OTA1 ──┴─ V1 ─ C_s2 ─┴ OTA2 ─┴─ V2 ─► erita_cmp ◄─ VREF (RC)
  on D, IN side      + = VCM   (20 kΩ)  DAC2 on DB,        (StrongARM + SR latch, VDDL)
  through 24 kΩ                         DACB every clock
 CLK, TM, RST: 1.2 V CMOS in (up-shifted to VDDL)   VREF: 1.2 V from outside
```

One block a file in `spice/` (`erita_ptat`, `erita_bias`, `erita_ota`, `erita_cmp`, `erita_dac`,
`erita_ctrl`, `erita_io`, and `erita_top`, which the whole-circuit decks include); how each works
is in `doc/blocks.md`.

## Results

Each figure says where it comes from: **schematic** (ngspice 45 on the kit's devices; the
blocks other than erita_ptat with estimated wire loads), **extracted** (erita_ptat drawn and
extracted by `signoff`, the rest schematic) or model. "CI-g" is the `.ci/run` on a clean clone of
commit 6a241a1 (../shared beside, empty HOME, 8 cores), after the circuit and layout repairs
(the npn centroid, slow edges, the reset presets): **red**, signoff/erita.toml SIGNOFF FAIL
(29 of 66 items passed; the rows that failed and were not on the pending list: reset_settle,
hv_vgs and hv_vgb by 2.6 mV, io_levels at slow, and rows not measured where a run found no
start: dac_tran at typical and fast, ctrl_tran at slow, tm_leak at fast (mended after the run: 0.0517 nA, signoff sim at fast), ota1_ac and ota2_ac in
2 of 9 runs), signoff/erita_ptat.toml SIGNOFF PASS; `make test` 4518 s wall (75.3 min) and
434.7 CPU-minutes. Those rows now stand in `signoff/pending` with their figures. The `.ci/run`
of 8a2fc5e (same conditions) passed: signoff/erita.toml SIGNOFF OPEN (31 of 66 items passed,
every miss pending), signoff/erita_ptat.toml SIGNOFF PASS; `make test` 5516 s wall (91.9 min)
and 522.3 CPU-minutes. The table below is still CI-e's unless a row names another run. "CI-e" is one `.ci/run` on a clean clone of
commit 0e03a11 with ../shared beside it and an empty HOME, on this machine's 8 cores: every bench
of signoff/erita.toml that holds the PTAT cell simulates its extraction; signoff/erita.toml gave
SIGNOFF OPEN (44 of 57 items, every miss pending), signoff/erita_ptat.toml SIGNOFF PASS, and
`make test` took 2175 s wall (36.2 min) and 217.2 CPU-minutes (user + sys), as `.ci/run`
printed; the `.ci/run` of 9e016ce (same conditions) gave every figure of CI-e again, the same
verdicts, and 2279 s wall (38.0 min) and 231.3 CPU-minutes. "CI-d" is the one of ffbb450 (4889 s wall, 454 CPU-minutes); "CI" is the one of 564339e
(schematic throughout); "sim" is `signoff sim signoff/erita.toml BENCH --corner C` on a later
commit where only that bench changed.

The drawn cell (extracted): Q1 and QS two units each, Q8 sixteen, on one centroid with a ring of
dummies; 139.4 × 102.3 µm, 14,261 µm² (core_area; 13,982 µm² before the centroid); KLayout DRC
with the kit's deck: no error; LVS: match; ptat_line_extracted below about 0.006 % at every corner
and −40/25/125 C (limit 0.5 %; a bound: the runs read under the 0.005 % that reltol 1e-4
resolves); LU.b worst 11.45 µm (limit 20 µm); wide-line spaces under the kit's value: 0; the
planted layout fault is caught by lvs (CI-g).

| row (limit) | figure | run |
|---|---|---|
| model_agreement (≤ 0.005, typical 25 C) | 0.001 (density against the model's charge balance; sinc2 N = 64), extracted | CI-e, `modulator_temps` |
| density_rising (≥ 0.01) | smallest step 0.0879 (slow) to 0.131 (fast), extracted | CI-e, `modulator_temps` |
| supply_current (≤ 0.9 mA, typical 25 C) | 0.633 mA over 32 counted clocks (0.63337 mA over 128 in `modulator_temps`' 25 C run), extracted | CI-e, `modulator` |
| X1 within 0.15 V of VCM (own rows) | 0.302–0.419 V over every corner and −40/25/125 C, extracted | CI-e, `modulator_temps` |
| temp_error (≤ 2.0 C after trim), 20 mismatch samples a corner | 0.37–0.63 C over the 60 samples, at most 0.548 / 0.633 / 0.473 C typical / slow / fast; untrimmed spread (typical conversion, no trim) 0.46–137 C; extracted centroid cell | `signoff sim signoff/erita.toml temp_error --corner C`, each corner, on 43494aa |
| ptat_line (≤ 0.5 %) | below about 0.006 %, a bound: the runs read ≤ 0.0032 %, under what reltol 1e-4 resolves (about 0.005 %; `signoff sim signoff/erita.toml ptat_line --corner typical --at temp=95,100,105`, extracted, read 0.0054 % at 100 C between 0.0026 and 0.0025 % at 95 and 105 C) (extracted and schematic) | CI-e, CI: all corners, −40/25/125 C |
| ptat_startup (≤ 1 %) | ≤ 3.6e-5 % (extracted, from the all-zero state), ≤ 0.014 % (schematic, earlier start) | CI-e, CI |
| ptat_loop_pm (≥ 55°) | 65.3–71.2° with V− loaded by the T-switch, the cell filter and X1 (extracted); 67.2–72.3° on an ideal V− | CI-e, CI-d |
| bias_startup (≤ 1 %) | ≤ 3e-4 % | CI-e |
| OTA1 gain / ugf / pm, worst switch state | ≥ 69.46 dB / ≥ 76.3 MHz / ≥ 76.6°, with the extracted cell | CI-e, `ota1_ac` |
| OTA2 gain / ugf / pm, worst switch state | ≥ 69.00 dB / ≥ 87.3 MHz / ≥ 70.8°, with the extracted cell | CI-e, `ota2_ac` |
| DAC1 charge against a replica cmim (±0.1 %), from node voltages, worst of −40 C, 125 C and the corner's own | +0.139 % typical (25 C), +0.128 % slow, +0.111 % fast: **unmet** (pending) | CI-e, `dac_tran` |
| DAC1 charge drift, −40 to 125 C (±0.05 %, own row) | −0.008 % typical, +0.005 % slow, −0.048 % fast | CI-e, `dac_tran` |
| comparator decision (≤ 50 ns), offset (±20 mV) | 1.9–2.1 ns, +5.4 to +8.1 mV | CI-e, `cmp_tran` |
| non-overlap gap (≥ 10 ns), bottom-plate order (≥ 0.1 ns) | ≥ 18.1 ns, ≥ 0.358 ns | CI-e, `ctrl_tran` |
| VDDL (2.0–3.0 V) | 2.18–2.95 V | CI-e, `io_tran` |
| TM = 0 leakage into X1 (≤ 0.2 nA, fast 125 C) | 0.027 nA, extracted | CI-e, `tm_leak` |
| HV \|Vgs\| (≤ 3.3 V, fast) | 3.3026 V on erita_io's up-shifter, −40 C run: **unmet** by 2.6 mV (pending); \|Vgd\| 3.17 V, met with the power-up deck's 2 µs supply ramp; with a 1 µs ramp at fast it fails: the cell's cascode NB (gate VC, drain OUTB) exceeds 3.3 V at the end of the ramp | CI-g, `modulator_temps` (power-up and 75 clocks after RST) |
| npn Vce (≤ 1.2 V, fast) | ≤ 0.73 V, extracted | CI-g, `modulator_temps` |
| lowest node against VSS (≥ −0.1 V, own row, fast) | −0.612 V on a reset flop's NAND stack node in the power-up ramp: **unmet** (pending) | CI-g, `modulator_temps` |
| gradient (≤ 0.02 C per K/mm, own row) | 0.0000 at every corner, extracted (−0.109 to −0.114 on the old array) | CI-g, `gradient` |
| X1 from RST's fall (0.25–0.55 V, own rows) | 0.314–0.421 V over every corner and −40/25/125 C; 0.316–0.419 V after a TM change and a clock gap | CI-g, `modulator_temps`, `reset_cases` |
| settling after RST (own rows) | reset_cases: 2 clocks at every corner (V1, V2 inside 0.5–2.4 V); reset_settle: 37 / 22 / 22 clocks against 10, **unmet** (pending: the measure) | CI-g |
| BX1 rise (15–50 ns, own row) | 25.7 / 20.1 ns typical / fast; slow not measured (pending) | CI-g, `ctrl_tran` |
| cell charge at its VN pin with X1's waveform (±0.1 %, own row) | at most 0.029 % (typical, −40 C) over the 64 counted clocks, every corner, −40 and 125 C, extracted | CI-e, `modulator_temps` |
| OTA1 settling to 1e-4 (≤ 150 ns, own target) | 165.6 / 174.9 / 156.2 ns, typical / slow / fast: **unmet** (pending) | CI-e, `ota1_settle` |
| temp_noise, decimator rows | not built (pending) | — |

CPU budget (R-16): CI-g's `make test` took 75.3 minutes wall and 434.7 CPU-minutes (pending:
ci_budget). Before the repairs, CI-e's `make test` took 36.2 minutes wall and 217.2 CPU-minutes on 8 cores
(the run of 9e016ce 38.0 minutes and 231.3 CPU-minutes), against CI-d's 85.5 minutes and 454
CPU-minutes. Every whole-circuit run starts from a
power-up run's state (design notes, whole modulator 16); a clocked run costs about 1,700 time
points and 8.8 CPU-seconds a clock (the `modulator` run at typical: 115,778 points for 68.5
clocks). The `modulator` bench counts 32 clocks in CI and 256 in `make sim`, whose run is not
in CI: on a clean clone of 0e03a11 it gave density 0.49121 (sinc2 N = 128), 0.63335 mA, X1
0.3267–0.4130 V, extracted cell, in 37.0 minutes on one thread (pending: run_time); `modulator_temps` runs two ngspice at once and the Makefile gives signoff
one job a core less three, so no more ngspice run than cores. The next step (pending:
ci_budget) is 200 CPU-minutes and 40 minutes, with fewer settling clocks.

## Sign-off

The project's sign-off is the `signoff` command installed on this machine; Erita needs it, with
ngspice 45, KLayout (with its Python module) and the IHP SG13G2 kit under `$PDK_ROOT`; signoff
itself runs Magic and Netgen for the drawn cell. `signoff run signoff/erita.toml` runs every
bench at the typical, slow and fast corners of the locked limits (`signoff/erita.limits.toml`,
an unchanged copy of the specification's limits; `signoff/erita_ptat.limits.toml`, the drawn
cell's, which `signoff/erita_ptat.toml` includes: DRC, LVS, extraction and the cell's rows on
its extraction) and prints a verdict as its last line. Only
**SIGNOFF PASS** is signed off. While rows or parts stand in `signoff/pending`, the verdict is at
best SIGNOFF OPEN.

## Set-up

The EDA tools come with this machine's image: ngspice 45, KLayout, Magic, Netgen, `signoff`, and
the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine of that image, two commands do all the
set-up, each with what follows it:

```
python3 -m pip install -r requirements.txt && make sim   # the Python packages, then the main job
.ci/run                                                   # installs the same, then passes the tests
```

`make sim` draws and extracts the PTAT cell first (`make layout`, under a minute), then runs the
whole modulator on transistors at typical, 25 C: a power-up run and 4 + 32 + 256 clocks at the
0.5 ns step ceiling, 37 minutes on one thread (`make sim` on a clean clone of 0e03a11 with
nothing else running: 37.0 min wall, 497,810 time points).

## Using it

```
make sim                          # whole modulator on transistors, typical, 25 C: density
make sim TEMP=125 CORNER=slow     # at another temperature and corner
make core                         # the drawn PTAT cell: layout, extraction, its sign-off, temp_error
make test                         # what CI runs: pytest, the layout, then signoff run on every configuration
```

Other targets: `make tables` (gm/ID and delay tables of sg13_hv from ngspice sweeps),
`make sizes` (OTA and bias sizes from the tables into `spice/sizes/`), `make curvature` (the
trim's fixed curvature term at typical into `model/curvature.py`), `make swings` (V1 and V2
ranges of the loop model). `make model` and `make testmode` are not built yet and say so.
`make layout` draws and extracts the cell only (GDS and netlists under `build/`, never
committed). `.ci/run` installs the Python packages (`requirements.txt`), checks the tools, runs
`make test` and prints `signoff/pending`.

## Where things are

- `spice/` blocks; `spice/sizes/` generated sizes (written by `sizing/*.py` from `tables/`)
- `benches/` ngspice decks, one a bench; `model/` the model and the command benches' code
- `layout/` the PTAT cell's layout script, its extraction step and picture script;
  `tools/layout_rules.py` the project's own LU.b and wide-line measures
- `signoff/` configuration, locked limits, pending list; `tests/` unit tests, cases, planted faults
- `doc/` how the blocks work (`blocks.md`), design notes (failures met and their fixes), the
  design-review table (`design_review.rst`), the crossings of the corners, the datasheet
