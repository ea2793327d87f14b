# The drawn PTAT cell (erita_ptat)

![erita_ptat layout](erita_ptat_layout.png)

`layout/erita_ptat.py` draws the cell through KLayout's Python with the kit's own PCells
(npn13G2, pmosHV, nmosHV, rppd, cmim, ntap1), placed one at a time, and draws the wiring,
ties and labels itself. `make core` runs it, then `signoff extract` (Magic and netgen),
`layout/extracted.py`, the project's own rule measures (`tools/layout_rules.py`) and
`signoff run signoff/erita_ptat.toml` (KLayout DRC with the kit's deck, LVS, extraction and
ptat_line on the extracted cell). The GDS and the netlists are build outputs under `build/`;
the picture above is written by `layout/plot.py` from that GDS.

## Floor plan (139.4 × 102.3 µm, 14,261 µm²)

Lower half, left to right:

- **npn array**: 7 × 6 npn13G2 at a 9 µm pitch in x and 8 µm in y (9 µm between the two middle
  rows, for the tie band). A ring of 22 dummies surrounds a 5 × 4 core of the 20 units that
  carry current: Q1 as two units, QS (the summing diode) as two and Q8 as sixteen, so QS/Q1 = 1
  and I_T = 3·I_b as before. Bottom row of the core first (8 = Q8, 1 = Q1, S = QS):

  ```
  8 8 8 8 8
  8 S 1 8 8
  8 8 1 S 8
  8 8 8 8 8
  ```

  The core is point-symmetric about the array's centre: the two Q1 units are in the centre
  column, one above the other, and the QS units are in the two middle rows, one either side of
  them. Q1, QS and Q8 each have their centroid at the array's centre, so a linear gradient of
  temperature (or of emitter area) moves none of them against the others. Every unit, dummy or
  not, has the same metal over it: a base strap down to its row's B bus (Metal1, 2 µm below the
  emitter), a collector strap up to its row's C bus (Metal1, 2.25 µm above), and its row's
  Metal2 emitter line through its centre. These lines are cut only in the gaps between columns.
  Every exit runs on Metal3 in a gap, never over a unit. The C8 and E8 runs and the B bus end
  on VB, C8 and E8 trunks in the gaps beside the core's first and last columns, mirrored about
  the centre. Q1's collector runs (C1) rise in the gaps beside the centre column. Q1's and QS's
  emitter runs (VN) fall in the same gaps to the VN bus. Each QS collector run meets its row's B bus through a
  Metal3 jumper in the gap on its outer side. The dummies have collector, base and emitter on
  VSS, on stubs out to the tie ring; LVS drops them, and the schematic leaves them out.
- **Substrate ties**: contacted p+ strips on VSS round the array, and a band across its centre
  between the two middle rows. Without the band, the middle rows would sit about 20 µm from the
  ring, at LU.b's limit (a hand estimate); with it the worst distance is 11.45 µm
  (`tools/layout_rules.py`). The band keeps the point symmetry. The kit's npn13G2 has an
  uncontacted p+ ring of its own, so that ring is not a tie.
- **R**: 109 kΩ of 2 µm rppd as one serpentine of the kit's PCell: 19 stripes of 41.775 µm,
  18 bends at the kit's 0.18 µm poly space (41.6 × 47.2 µm), right of the array. The rppd
  model's effective length, (b + 1)·l + (2·w_eff/κ + ps)·b, is 836 µm, the resistance of the first straight
  design, and the schematic gives the same device (l = 41.775 µm, b = 18). Drawn this way, R is
  one device with no metal joins, so the extraction has no nodes inside it. There is one
  straight dummy stripe at each side, 2 µm away, and both ends of each dummy go to VSS. LVS
  drops the shorted dummies. The VN bus (Metal2) runs under the array from the pin to R's foot.

A channel of Metal2 tracks runs across the cell above the array, one track a net (VSS, E8, C8, C1, VB, VC,
GA, OUTB, SA, SB, GF, VP). Every terminal reaches its net's track on its own Metal3 line, down
from the devices above or up from those below. No two terminals' lines share an x where their
spans overlap. The script checks what it draws and refuses to write a layout where two nets'
shapes on one layer come closer than the layer's space.

Upper half:

- **PMOS quad**: six columns D A B B A D in one n-well on VP. The dummy columns D have the
  same devices with every terminal on VP, so each A and B half has the same neighbours and at
  least 10 µm of well beyond it on both sides. Each column is a cascode half-device
  (12/0.5 µm, one 12 µm finger, as the schematic's fingers) under an upper half-device
  (6/6 µm), with an n-well tie beside the cascode's foot on a VP line in Metal2. Each side's
  two halves sit symmetrically about the quad's centre (common centroid in x). The upper
  gates have poly pads above and the cascode gates a pad below. A Metal2 bus joins the
  cascode gates. SA and SB join across the columns through the channel.
- **MF**: 4/2 µm, in the same well, beyond the right dummy.
- **NMOS cascodes NA, NB and the diode ND**: 4/2 µm each, in one thick-oxide region with a
  substrate tie either side.
- **RG**: 1 × 20 µm rppd, upright.
- **CC**: a 31 × 31 µm cmim. The bottom plate (Metal5) is OUTB. The top plate is VP: it
  reaches Metal5 through TopMetal1 and a TopVia1 beside the cap. The bottom plate adds about
  13 fF to VSS on OUTB, 0.9 % of CC, at the dominant pole's node. It is left there.
- **Start-up leg MS** (0.3/100 µm): along the top, in its own n-well strip, with three n-well
  ties under it on a VP line (LU.a wants one within 20 µm of any p+).

Ports: VP, VN and VSS are labelled as Metal2 pins at the left edge, in the top cell.

## The npn array under a temperature gradient (design review R-11)

QS sits at Q1's Vbe, so its current follows its own temperature about 20 times faster than I_T.
On the first drawing QS was 20 µm left of the array's centre. A lateral gradient therefore read
about 5 times over the budget of 0.02 C per K/mm (architecture, Budgets).

`model/gradient.py` (bench `gradient`, row `gradient`) measures this on the extracted cell. It
gives each npn13G2 unit a temperature offset from its drawn position:
dtemp = G·(x − x_c) along x, then along y. The offset goes through the kit's npn13G2 subcircuit
parameter `dtemp`, which the kit passes to the VBIC device's own `dtemp`. x_c is the centroid of
the units that carry current, so a uniform rise reads nothing. The positions are the emitter-window centres that
`layout/erita_ptat.py` writes beside the GDS (build/layout/erita_ptat.npn.csv). They are matched
to the netlist's npn13G2 instances by their three terminal nets. An instance with no drawn
position, or a drawn unit with no instance, stops the bench. Units on the same nets are parallel,
so which one gets which position does not change the circuit without mismatch. With mismatch the
pairing within a group is arbitrary (Magic does not keep the unit names).

The bench runs G = ±10 K/mm and takes the odd part, so the second-order part cancels. It turns
the I_T shift into degrees with the cell's own dI_T/dT at the corner's temperature, from every
device 0.5 K warmer and cooler: the trim converts a uniform change of the die's temperature. Only
the npn move; R and the MOS stay at the corner's temperature. The cell is biased as temp_error
biases it (VP at the corner's supply, VN at VCM). The bench reads only the extraction: the
schematic has no dummies, so their drawn positions would have no instance.

| array | typical, 25 C | slow, −40 C | fast, 125 C |
|---|---|---|---|
| first drawing: 3 × 3, QS 20 µm left | −0.1086 (x), 0.0000 (y) | −0.1029 (x) | −0.1138 (x) |
| centroid: Q1 2, QS 2, Q8 16 in 5 × 4 | 0.0000 (x and y) | 0.0000 | 0.0000 |

These are C per K/mm on the extracted cell, with no mismatch. Runs: `signoff sim
signoff/erita.toml gradient --corner typical,slow,fast`, on each drawing's own `make layout`.
On the centroid array the odd part is under 1e-7 C per K/mm: I_T moved by 1e-16 A between +G
and −G. An ngspice run by hand with reltol 1e-8 agreed with this.

With mismatch, the units' emitter areas (10 % sigma each) move each device's centroid. That gives
0.0050 (x) and 0.0051 (y) C per K/mm rms over 20 samples at typical, 25 C, and 0.0120 at most.
These ran by hand: `gradient.run` with the sample headers (seeds 1 to 20) of a temp_error run
at typical, on the same extraction. The row itself runs without mismatch.

The part common to both signs, which grows as G², is 0.0066 C (x) and 0.0025 C (y) at 10 K/mm
(typical), so about 7e-5 C at 1 K/mm.

The cell's sensitivity is 0.335 %/K at typical (0.434 at slow, 0.259 at fast), and 0.352 %/K
with only the npn warmer.

## What the centroid array moved (extracted, against the first drawing)

Each figure below names its run. Both drawings are extracted and simulated by `signoff sim
signoff/erita.toml BENCH --corner C`, each on its own `make layout`.

| figure | first drawing | centroid array |
|---|---|---|
| temp_error, 20 samples a corner: typical / slow / fast (C) | 0.217 / 0.269 / 0.169 | 0.596 / 0.681 / 0.521 |
| ptat_line at typical, −40 / 25 / 125 C (%) | ≤ 0.0032 (README, every corner) | 0.00056 / 0.0013 / 0.0034 |
| ptat_startup at typical (%) | ≤ 3.6e-5 | 1.6e-5 |
| ptat_loop_pm, all corners and −40/25/125 C (°) | 65.3–71.2 | 64.6–70.8 |
| core area | 139.4 × 100.3 µm, 13,982 µm² | 139.4 × 102.3 µm, 14,261 µm² |

Every row still holds (temp_error's limit is 2.0 C, its stretch 1.0 C). temp_error's worst
point is 125 C at every corner on both drawings. The rise comes from the collectors' leakage to
the substrate: 1.7 nA for the twenty units at 125 C, typical, against 0.18 nA at 100 C. The loop
equalises C1's and C8's currents, so the leakage difference between Q8's sixteen collectors and
Q1's two moves I_T. There are now twice as many units per I_b as on the first drawing, so that
difference doubled.

This was checked in a scratch run (typical, no mismatch, −40 to 125 C), not in a design. With
the units' substrate terminals tied to their collectors, I_T·R/T rose evenly up to 125 C. With
fourteen units of collector, base and emitter on C1 added to the extraction, err_c fell from
0.549 to 0.141 C (0.087 C with that curve's own curvature term). That leakage balance was drawn
(the top and bottom dummy rows on C1) and passed DRC and LVS. But the cell's DC point then
needed source stepping in most ptat_line runs, and ngspice's transient fallback in three of the
nine. So it was taken out again, and the leakage balance is still open.

The table's temp_error figures take the curvature term fitted on the first drawing (Q =
1.214e-4). The committed term (model/curvature.py, written by `make curvature` on the centroid
array, typical, no mismatch) is 1.062e-4; with it the 60 samples read at most 0.548 / 0.633 /
0.473 C (`signoff sim signoff/erita.toml temp_error --corner C`, each corner, on commit 43494aa).

## What the drawn cell is signed off on

Magic's extraction (signoff's pex) gives the flat netlist with the schematic's net names:
wire capacitances and the devices as drawn (the quad halves as separate devices, the dummies
with every terminal on one net). It extracts capacitance only, so wire resistance is not in the signed-off netlist.
The largest wire resistance that matters is in the emitter paths. An RC extraction of the
first drawing gave 74 Ω from E8 to the top of R and 22 Ω from R's foot to VN. At 0.5 µA the
difference is about 30–50 µV on the 54 mV across R, a gain error of at most 0.1 % that the
trim takes out; what the metal's temperature coefficient leaves after trim is under 0.02 K.

The schematic turns the npn13G2 self-heating network off (`selft=0`). The extraction drops
that instance setting. With it on, ngspice finds no DC point at fast, 125 C, and the ptat_line
supply sweep jumps at −40 C (line_pct 8.4 % at slow and 229 % at typical, on the first
extracted run). A slow transient ramp of VP from 3.0 to 3.6 V on that same netlist
(typical, −40 C) gave 0.0005 % with self-heating on. It also gave a current within 0.01 % of
the one with `selft=0`, so the jump is the DC solver's, not the circuit's. `layout/extracted.py`
writes the extraction back with the schematic's
`selft=0` on every npn13G2 (the 20 units and the 22 dummies) and changes nothing else. signoff/erita_ptat.toml signs off on
that netlist (`extracted = build/layout/erita_ptat.ext.spice`). signoff checks that it matches
the schematic and holds Magic's capacitance. signoff/erita.toml takes the same netlist (the
cell's `[[cell]]` entry), so every bench there that holds the cell simulates its extraction.
The OTA benches first had to find their DC point without the solver's gmin and source steps
(design notes, drawn erita_ptat 6 and 9).

`tools/layout_rules.py` measures two of the kit's rules on the drawn cell as well:

- **LU.b**: every part of an N+ area outside a well lies within 20 µm of a contacted substrate
  tie.
- **Wide-line spacing**: M1.e/f, M2–M5.e/f and TM2.bR.

It prints `lu_b_worst_um` and `wide_space_violations`, which the rows `layout_lu_b` and
`layout_wide_space` of `signoff/erita_ptat.toml` judge.

The planted layout fault (`tests/faults/ptat_layout_c1_via_missing.patch`) leaves Via1 out of
the stacks that take Q1's two collector runs up to Metal3, and lvs catches it.

The figures are in the README's results table, each marked schematic, extracted or model.
