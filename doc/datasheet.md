# Erita datasheet (first cut: schematic blocks, drawn and extracted PTAT cell)

Temperature-to-digital IP for accelerator hotspots, IHP SG13G2. A two-terminal PTAT current
cell (AD590 principle) feeds a second-order charge-balance ΔΣ modulator; a sinc2 decimator
(N = 128) gives a code every 64 µs.

State of this sheet: every figure below names the run that made it and whether it comes from
the schematic (ngspice on the kit's devices with estimated wire loads), the extracted PTAT cell
or the model. The decimator is not built: its lines are marked "not built".

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD | supply | 3.0–3.6 V | analog rail: PTAT cell, bias, OTAs, VDDL rail |
| VSS | supply | 0 V | ground and substrate |
| VDDD | supply | 1.08–1.32 V | digital rail: the BS output stage and the decimator |
| VREF | in | 1.2 V | reference of the charge-balance DAC (external, up to 1 kΩ source) |
| CLK | in | 1.2 V CMOS | modulator clock, 2 MHz; P1 while high, P2 while low |
| RST | in | 1.2 V CMOS | reset, active high: shorts both integrators, clears the bit register (and the decimator) |
| TM | in | 1.2 V CMOS | test mode, static: 0 = cell to the modulator; 1 = cell to a dump, TPAD current to the modulator |
| TPAD | analog | 0.3–0.6 V | test pad: forced current into the modulator at TM = 1 |
| BS | out | VDDD CMOS | bitstream, one bit a clock, changing mid-P1; 1 = the clock's reference charge was subtracted |
| code[14:0], valid | out | VDDD CMOS | sinc2 output (not built) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 1.2 | | V |
| CLK frequency | | 2 | | MHz |
| junction temperature | −40 | | 125 | C |

## Conversion

Density µ = I_T·T_clk / Q_ref, with I_T the cell's current (≈ 1.5 µA at 25 C), T_clk = 500 ns and
Q_ref = C_ref·(VREF + VREF/3), C_ref = 0.96 pF. Code = 16384·µ over a 256-bit span (sinc2,
N = 128), a code every 64 µs. At typical, µ ≈ 0.39 at −40 C, 0.50 at 25 C, 0.65 at 125 C (model,
architecture numbers; 1 C ≈ 1.57e-3 in density).

Trim: read the code at 0 C and 100 C, set T_lin = a + b·code through both points, then
T = T_lin + q·T_lin·(T_lin − 100) with the fixed q of the typical corner
(model/curvature.py, written by `make curvature`; q = 1.062e-4 /C in the committed run, fitted on the centroid array).

## Reset

RST must stay high for at least 25 µs after VDD, VDDD, VREF and CLK are all valid, and again
for at least 25 µs after any gap in CLK and after any change of TM. The PTAT cell may need up to
20 µs to start after a supply ramp; bits taken while it carries little current would enter the
first code after reset, which would then read cold while flagged valid (at µ = 0.5, 36 such bits
make the first code about 13 C cold). Likewise a stopped clock lets the cell current rail the
first integrator. The first valid code comes 2N = 256 clocks (128 µs) after RST falls.

Inside, RST's fall is taken in step with the clock: the integrators stay shorted until the
register's clock (about 85 ns into the next P1), and in the P2 that follows two preset branches
(2 pF into the first integrator, 1 pF into the second, from VREF) place both integrators inside
their ranges, so the loop runs its steady pattern within a few clocks whatever the phase of
RST's fall. RST must be high for at least one CLK period for the integrators to reset fully.

The whole-circuit benches start from the circuit's DC point under RST, which Newton finds from
the last state of a power-up run (supplies from zero under RST, 16 µs); CLK starts 0.5 µs later,
RST falls 1 µs after that, then 10 settling clocks before the counted clocks. `reset_cases`
releases RST after a TM change and after a 4 µs clock gap, with 1.5 and 3 µs of RST standing
for the 25 µs asked above. These test the loop after RST on transistors; the first valid code
itself (from the decimator) is not built (signoff/pending: reset_first_code).

## Characteristics

Figures from the `.ci/run` of commit 0e03a11 ("CI-e") unless a row names another run: the PTAT
cell extracted, every other block schematic with estimated wire loads. The corners are the
specification's (typical: tt, 3.3 V, 25 C; slow: ss, 3.0 V, −40 C; fast: ff, 3.6 V, 125 C); "all
corners" means the three, with the bench's own temperature sweep. Schematic figures of the cell
are from earlier runs and say so.

| parameter | value | source |
|---|---|---|
| temperature error after trim, 20 mismatch samples a corner | 0.37–0.63 C over the 60 samples, at most 0.548 / 0.633 / 0.473 C at typical / slow / fast (limit 2.0 C) | extracted centroid cell current and C_ref, ideal sinc2 (`signoff sim signoff/erita.toml temp_error --corner C`, each corner, on commit 43494aa) |
| untrimmed spread (typical conversion, no trim), 60 samples | 0.46–137 C | as above |
| PTAT current change, VDD 3.0 → 3.6 V | below about 0.006 %, all corners (limit 0.5 %): the runs read ≤ 0.0032 %, under what reltol 1e-4 resolves (about 0.005 %), so this is a bound | `ptat_line`, extracted |
| cell start-up, 20 µs after a 1 µs ramp | ≤ 3.6e-5 % from the DC value, all corners, −40 and 125 C (limit 1 %) | `ptat_startup`, extracted (from the all-zero state) |
| cell loop phase margin | 65.3–71.2°, all corners, V− loaded by the T-switch, the 20 kΩ / 5 pF filter and X1 (67.2–72.3° on an ideal V−) | `ptat_loop`, extracted |
| cell current at 25 C, typical | 1.518 µA | `ptat_line` (iop_ua), extracted |
| OTA1 DC gain / unity gain / phase margin into its load, worst switch state | ≥ 69.45 dB / ≥ 76.3 MHz / ≥ 76.6°, all corners | `ota1_ac`, with the extracted cell |
| OTA1 settling of a DAC1 step to 1e-4 (own target 150 ns) | 165.6 / 174.9 / 156.2 ns, typical / slow / fast: **unmet** (pending), on V1 with the cell filter's charge taken out | `ota1_settle`, with the extracted cell |
| supply current, typical 25 C | 0.633 mA | `modulator`, with the extracted cell |
| density against the charge-balance model, typical 25 C | 0.001 | `modulator_temps`, with the extracted cell |

## The drawn PTAT cell

![erita_ptat layout](erita_ptat_layout.png)

139.4 × 100.3 µm (13,982 µm²), drawn by `layout/erita_ptat.py` with the kit's PCells (doc/layout.md).
The run is `signoff run signoff/erita_ptat.toml` on commit bb22d1c:
- KLayout DRC with the kit's deck: no error.
- LVS: match.
- PTAT current change from 3.0 to 3.6 V on the extracted cell: the runs read ≤ 0.0032 % at every
  corner and at −40, 25 and 125 C (limit 0.5 %). That is below what the simulator's reltol of
  1e-4 resolves (`signoff sim signoff/erita.toml ptat_line --corner typical --at
  temp=95,100,105`, extracted, read 0.0054 % at 100 C between 0.0026 and 0.0025 % at 95 and
  105 C), so it stands as a bound: below about 0.006 %.
- LU.b: worst 15.9 µm (limit 20 µm).

The figures above take this extraction (CI-d, and the same in CI-e); how the extraction moved them is in the design
notes (drawn erita_ptat 11).

## Not characterised yet

Noise (model bench not built), test-mode gain (make testmode not built), and the decimator and
its timing (see the README's results and signoff/pending for what has been run).
