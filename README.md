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
row of the specification and for each switched block, and CI with `signoff`. Not built yet: the
decimator and its flow, the drawn PTAT core, the model beyond its first equation, test mode.
They are listed in `signoff/pending`.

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

RESULTS_TABLE

## Sign-off

The project's sign-off is the `signoff` command installed on this machine; Erita needs it, with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/erita.toml` runs every
bench at the typical, slow and fast corners of the locked limits (`signoff/erita.limits.toml`,
an unchanged copy of the specification's limits; `signoff/erita_ptat.limits.toml`, the drawn
core's, waits for its configuration) and prints a verdict as its last line. Only
**SIGNOFF PASS** is signed off. While rows or parts stand in `signoff/pending`, the verdict is at
best SIGNOFF OPEN.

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
- `doc/` how the blocks work (`blocks.md`), design notes (failures met and their fixes), the
  design-review table (`design_review.rst`), the crossings of the corners, the datasheet
