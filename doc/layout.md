# The drawn PTAT cell (erita_ptat)

![erita_ptat layout](erita_ptat_layout.png)

`layout/erita_ptat.py` draws the cell through KLayout's Python with the kit's own PCells
(npn13G2, pmosHV, nmosHV, rppd, cmim, ntap1), placed one at a time, and draws the wiring,
ties and labels itself. `make core` runs it, then `signoff extract` (Magic and netgen),
`layout/extracted.py`, the project's own rule measures (`tools/layout_rules.py`) and
`signoff run signoff/erita_ptat.toml` (KLayout DRC with the kit's deck, LVS, extraction and
ptat_line on the extracted cell). The GDS and the netlists are build outputs under `build/`;
the picture above is written by `layout/plot.py` from that GDS.

## Floor plan (139.4 × 100.3 µm, 13,982 µm²)

Lower half, left to right:

- **npn array**: 3 × 3 npn13G2 at a 9 × 11 µm pitch. The unit device Q1 is in the centre,
  with the eight devices of Q8 around it, so both sides share one centroid. A linear gradient
  of emitter area or temperature across the array moves Q1 and Q8 alike, and
  ln(8 · A1/A8) stays put. Each row has a Metal1 base bus below it (VB) and a collector bus
  above it. The middle row's collector bus is cut either side of Q1 (C1), and the rest carry
  C8. Emitters run on Metal2 through the device centres. Q1's collector and emitter (VN)
  leave on Metal3 in the gap between the middle and right columns, so no Q8 unit has a line
  over it that the others lack. VB, C8 and E8 join on Metal3 trunks beside the array.
- **Summing diode QS**: left of the array, on the middle row's base bus.
- **Substrate-tie ring**: contacted p+ strips on VSS around the array. The kit's npn13G2 has
  an uncontacted p+ ring of its own, so that ring is not a tie.
- **R**: 109 kΩ of 2 µm rppd as one serpentine of the kit's PCell: 19 stripes of 41.775 µm,
  18 bends at the kit's 0.18 µm poly space (41.6 × 47.2 µm). The rppd model's effective
  length, (b + 1)·l + (2·w_eff/κ + ps)·b, is 836 µm, the resistance of the first straight
  design, and the schematic gives the same device (l = 41.775 µm, b = 18). Drawn this way, R is
  one device with no metal joins, so the extraction has no nodes inside it. There is one
  straight dummy stripe at each side, 2 µm away, and both ends of each dummy go to VSS. LVS
  drops the shorted dummies.

A channel of Metal2 tracks runs across the middle, one track a net (VSS, E8, C8, C1, VB, VC,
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
`selft=0` on the ten npn13G2 and changes nothing else. signoff/erita_ptat.toml signs off on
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
Q1's collector stack, and lvs catches it.

The figures are in the README's results table, each marked schematic, extracted or model.
