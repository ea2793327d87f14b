# Erita

Erita is a temperature-to-digital IP for the hotspots of an accelerator die, in IHP SG13G2. A
two-terminal PTAT current cell on the AD590 principle (nine unit npn13G2 at emitter ratio 1:8,
a cross-connected HV PMOS quad, HV NMOS cascodes, a 109 kΩ rppd resistor) feeds its current,
about 1.5 µA at 25 C, into a second-order charge-balance ΔΣ modulator (two folded-cascode
OTAs, a StrongARM comparator, cmim charge DACs on a 2 MHz clock). The bitstream's density is the
ratio of PTAT charge to reference charge; a sinc2 decimator (N = 128) is to give a code every
64 µs, within ±2.0 C after trim over −40 to 125 C, from a 3.0–3.6 V supply.

This is the first cut: every analog block as hand-written transistor netlists at their first
sizes, the control logic on transistors, the whole modulator on transistors, benches for every
transistor row of the specification, and CI with `signoff`. Not built yet: the decimator and its
flow, the drawn PTAT core, the model beyond its first equation, test mode. They are listed in
`signoff/pending`.

## Block diagram

```
 VDD 3.0-3.6 V ──┬──────────────┬──────────────────────────┬──────────────┐
           ┌─────┴─────┐  ┌─────┴─────┐ VBP VBPC VBNC VBN ┌─┴─────────┐ ┌──┴───────┐
           │erita_ptat │  │erita_bias │ VCM = VREF/3      │ erita_io  │ │erita_ctrl│ P1 P2 P1E P2E
           │ VP     VN │  └───────────┘ (gates only)      │ VDDL rail,│─┤ phases,  │ CKC, D, DB
           └─────┬─────┘                                  │ shifters  │ │ register │
 T-switches (TM) │ I_T ≈ 1.5 µA                           └─┬───────┬─┘ └──────────┘
                 │      C_int1 3.2 pF      C_int2 2 pF      │       └─► BS (VDDD) ─► decimator (not built)
          X1 ────┴──┬────┤├───┐     X2 ──┬──┤├──┐           │
  DAC1 0.96 pF ─►   └─ OTA1 ──┴─ V1 ─ C_s2 ─┴ OTA2 ─┴─ V2 ─► erita_cmp ◄─ VREF (RC)
  on D, rate-limited   + = VCM          DAC2 on D̄,        (StrongARM + SR latch, VDDL)
                                        DACB every clock
 CLK, TM, RST: 1.2 V CMOS in (up-shifted to VDDL)   VREF: 1.2 V from outside
```

One block a file in `spice/` (`erita_ptat`, `erita_bias`, `erita_ota`, `erita_cmp`, `erita_dac`,
`erita_ctrl`, `erita_io`, and `erita_top`, which the whole-circuit decks include).

## Results

Schematic figures (ngspice 45 on the kit's devices with estimated wire loads; nothing is drawn
or extracted yet). "CI" means the corner runs of `signoff run signoff/erita.toml`; "by hand"
means one run of the same deck outside CI, named in `docs/design-notes.md`.

| row (limit) | figure | corners | run |
|---|---|---|---|
| temp_error (≤ 2.0 C after trim), 20 mismatch samples | 0.14–0.21 C typical, 0.17–0.26 C slow, 0.10–0.17 C fast | all | `temp_error`, schematic cell current and C_ref, ideal sinc2 |
| temp_error_untrimmed (reported) | up to 64 / 107 / 177 C | all | same runs |
| ptat_line (≤ 0.5 %) | ≤ 0.0033 % | all, −40 and 125 C | `ptat_line` |
| ptat_startup (≤ 1 % at 21 µs) | ≤ 0.018 % | all, −40 and 125 C | `ptat_startup` (against a DC value checked against I_T(T)) |
| ptat_loop_pm (≥ 55°) | 68.8–73.6° | all | `ptat_loop` |
| bias_startup (≤ 1 %) | ≤ 3e-4 % | all | `bias_startup` |
| ota1/ota2 gain, ugf, pm (≥ 60 dB, 20 MHz, 55°) | ≥ 68 dB, 44–68 MHz, ≥ 69.7° (OTA1) | all | `ota1_ac`, `ota2_ac` |
| supply_current (≤ 0.9 mA, typical 25 C) | 0.635 mA | typical | `modulator` deck by hand (86 min); expected to exceed the bench's 60 minutes in CI: pending |
| model_agreement (≤ 0.005, typical 25 C) | 0.052 (density 0.4420, model 0.494): **unmet** | typical | `modulator` deck by hand; cause in the design notes: pending |
| density_rising (≥ 0.01) | not measured: no run at −40 or 125 C has completed (operating point fails at −40 C in CI) | — | pending |
| X1's lowest voltage (DR-3: ≥ 0.2 V) | −0.199 V: **unmet** | typical | `modulator` deck by hand |
| V1, V2 ranges (DR-1) | V1 0.88–1.97 V, V2 0.44–1.62 V | typical | `modulator` deck by hand |
| temp_noise (≤ 0.1 C rms) | not built (model bench) | — | pending |
| decimator rows | not built | — | pending |

Own function benches (`signoff sim`, not yet rows in CI): OTA1 settles a DAC1 step to 1e-4 in
51–55 ns at all corners (`ota1_settle`, DR-10); comparator decides in about 2 ns (`cmp_tran`);
non-overlap gap ≥ 19.4 ns (`ctrl_tran`); VDDL 2.09–2.95 V over the corners (`io_tran`).

Wall time (DR-11): one whole-modulator run of 138.8 µs takes 86 minutes on one thread at
typical (by hand, with other runs on the machine), against 8 minutes in the plan. CI wall time:
3619 s for `make test` in the first CI run on a clean clone (SIGNOFF OPEN), twice the 30-minute aim: the whole-modulator benches ran into their 60 minutes (typical, and modulator_temps at slow), while modulator_temps at typical and fast stopped at once on a failed operating point at −40 C.

## Sign-off

The project's sign-off is the `signoff` command installed on this machine (version 1.6c);
Erita needs it, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/erita.toml` runs every bench at the typical, slow and fast corners of the locked limits
(`signoff/erita.limits.toml`, an unchanged copy of the specification's limits) and prints a
verdict as its last line. Only **SIGNOFF PASS** is signed off. While rows or parts stand in
`signoff/pending`, the verdict is at best SIGNOFF OPEN.

## Using it

```
make sim                          # whole modulator on transistors, typical, 25 C: density
make sim TEMP=125 CORNER=slow     # at another temperature and corner
make test                         # what CI runs: pytest, then signoff run on every configuration
```

Other targets: `make tables` (gm/ID and delay tables of sg13_hv from ngspice sweeps),
`make sizes` (OTA and bias sizes from the tables into `spice/sizes/`), `make curvature` (the
trim's fixed curvature term at typical into `model/curvature.py`), `make swings` (V1 and V2
ranges of the loop model). `make model`, `make testmode` and `make core` are not built yet and
say so. `.ci/run` installs the Python packages (`requirements.txt`), checks the tools, runs
`make test` and prints `signoff/pending`.

## Where things are

- `spice/` blocks; `spice/sizes/` generated sizes (written by `sizing/*.py` from `tables/`)
- `benches/` ngspice decks, one a bench; `model/` the model and the command benches' code
- `signoff/` configuration, locked limits, pending list; `tests/` unit tests, cases, planted faults
- `docs/` design notes (failures met and fixes), the design-review table, the datasheet;
  `doc/design_review.rst` the review cases on start-up and reset
