# Erita blocks: how each works

How each block of `spice/` works. The reasons for device sizes stay beside the devices in the
netlists; this page holds what a one-line netlist header cannot. Figures here are design values
or name the run that made them.

## erita_ptat

erita_ptat: two-terminal PTAT current cell (the AD590 principle), IHP SG13G2.

I_T = 3*I_b, I_b = nf*(kT/q)*ln(8)/R: Q1 (1 unit) and Q8 (8 units) run at equal collector
currents, set by the PMOS quad; their Vbe difference (54.4 mV at 25 C, nf = 1.018) lies across R.
QS, a unit diode at Q1's Vbe, carries a third I_b and takes every current that is not in the
core (MF, base currents, start-up), so the terminal current stays 3*I_b (Timko, "A Two-Terminal
IC Temperature Transducer", section III, the role of diode Q10).

Loop: VB up -> Q1's current rises more than degenerated Q8's -> OUTB rises -> MF (gate OUTB)
cuts its current into VC/ND/VB -> VB down: negative feedback, one high-impedance node (OUTB),
compensated there by CC to VP (OUTB sits a Vsg below VP, so CC holds MF's gate drive when VP or
VN move). Every internal node but OUTB, GF, the quad's and the start-up leg's rides on VB, a Vbe
above VN. VSS is substrate only (npn substrate, NMOS bulk): only junction leakage reaches it.
Start-up: a long PMOS leg (gate VB) always feeds 63-200 nA into VC, through ND into VB and QS.

Nodes: GA quad gate = branch A drain; SA, SB self-cascode mid nodes; OUTB branch B drain (gain
node); GF MF gate; C1, C8 npn collectors; E8 Q8's joined emitters; VB npn bases; VC cascode gate;
S1 inside the start-up leg.


## erita_bias

erita_bias: self-biased constant-gm reference of the integrator OTAs, HV devices.
Core: PMOS beta multiplier (unit PMOS diode MP1, K = bias_k times wider MP2 with
rppd R in its source, NMOS mirror MN1/MN2): Vsg1 - Vsg2 = I R, so the PMOS
gm is 2 (1 - 1/sqrt(K)) / R at every temperature and corner; the OTAs' PMOS
input pairs keep their gm, hence the loop's unity gain. Four output branches
of bias_icore (5 uA) each give VBN, VBNC, VBP, VBPC: 6 x bias_icore + start-up
bleed, 34 uA at tt 25 C; the current rises with temperature (constant gm).
VCM = VREF/3 from three matched rhigh units (>= 1.2 Mohm at every corner,
<= 1 uA from VREF), decoupled by a cmim: it feeds gates only (DR-2).
Sizes: spice/sizes/erita_bias.spice, written by sizing/erita_bias.py.

## erita_cmp

erita_cmp: StrongARM latch comparator with an SR (NOR) latch, on VDDL (DR-6)
(architecture: blocks and ports). INP = V2 (0.5-2.4 V), INN = VREFC (VREF through 50 kohm and
0.5 pF in erita_top). CK high = evaluate, CK low = precharge. Q = 1 when INP > INN; the SR latch
holds the decision through precharge (both StrongARM outputs high = hold). RSTX clears the latch
(Q = 0), so the state at DC under RST is defined (R-5).
HV devices only: NMOS L >= 0.6 um, PMOS L >= 0.5 um; VDDL <= 3.0 V keeps |Vgs| < 3.3 V.

## erita_io

erita_io: the VDDL rail, the up-shifters for CLK, TM, RST (1.2 V CMOS in, VDDD domain)
and the down-shifter for BS (architecture: blocks and ports; DR-6).

VDDL = VDD minus the Vsg of a wide diode-connected HV PMOS, with a stack of three
diode-connected HV NMOS from VDDL to VSS as bleed and clamp: at slow (ss, 3.0 V, -40 C)
the stack (3 x Vgs ~ 0.8 V with body effect) is off and VDDL = 3.0 V - Vsg stays
>= 2.1 V up to ~100 uA of load; at fast (ff, 3.6 V, 125 C) the stack's low thresholds
make it draw ~100 uA, which raises the PMOS Vsg and holds VDDL below 3.0 V even idle
(the PMOS Vth alone spans 0.41-0.74 V over the corners, too much for the 2.0-3.0 V
window). The stack is also the bleed: VDDL can't float up when the logic is idle.
A 5 pF cmim decouples the clock-edge current spikes of the VDDL logic.

Up-shifters: an LV inverter on VDDD makes the input's complement; a cross-coupled HV
shifter on VDDL (wide NMOS: at slow VDDD = 1.08 V gives them ~0.4 V of overdrive; narrow
long PMOS that they overpower); an HV inverter buffers each output.
CK = CLK, TMX = TM, TMXB = not TM, RSTX = RST, all at VDDL levels.
Down-shifter: an HV inverter on VDDD driven by D (VDDL levels; its NMOS sees up to 3.0 V
of Vgs, its PMOS +1.7 V, both within the HV rating), then an LV inverter on VDDD, so
BS = D at VDDD levels (BS = 1: the cycle's reference charge was subtracted).

## erita_ota

Single-ended PMOS-input folded cascode, inputs at VCM = 0.4 V; one unit (mult = 1) draws 100 uA
(tail 50 uA, two cascode branches of 25 uA), and every width, finger count and the output R-C
scale with mult (OTA1 3 units, OTA2 2). Sizes come from `sizing/erita_ota.py` (gm/ID tables).
The integrator is the load; an output R-C per unit (0.25 pF cmim and 5 kohm rppd, zero near
127 MHz) holds the phase margin in phase 1, when the branch caps are off the OTA (R-1).
Output range (DC gain within 6 dB of its value at 1.45 V; OTA1 DC sweeps of the first landing):
0.47-2.48 V at ss 3.0 V -40 C, 0.68-2.20 V at ss 125 C, 0.56 V to VDD-0.73 V at tt 25 C,
0.74 V to VDD-0.97 V at ff 125 C; it shrinks with temperature as the constant-gm bias current
rises.

## erita_dac and the shared gating in erita_ctrl

Each branch is a cmim with four switches: its X side (the MIM top plate) closes to VSS on BV and
to the integrator's virtual ground on BX; its IN side closes to IN through a transmission gate
(TI/TIB) and rppd `ri`, and to VSS through rppd `rv` (TV) or `rf` (TF). One block at the end of
erita_ctrl drives all four branches:

| branch | X side to VSS | X side to X | IN side to IN | IN side to VSS | charge a clock |
|---|---|---|---|---|---|
| DAC1 (C_ref 0.96 pF, on D) | y or DB (slow rise) | P2E and D (slow rise) | S1 and D | (P2 and BX1) or (CK and TIB1) or DB; TF1 late in P2 | C_ref (VREF + V_X1) out of X1 when D |
| C_s2 (0.5 pF) | P1E | P2E | S2 (V1) | S1 | C_s2 (V1 - V_X2) into X2 |
| DAC2 (0.47 pF, on DB) | y or D (slow rise) | P2E and DB | S1 and DB | S2 or (CK and TIB2) or D | C_dac2 (VREF + V_X2) out of X2 when not D |
| DACB (0.12 pF) | y (slow rise) | P2E | S1 | S2 or (CK and S1B) | C_h (VREF + V_X2) out of X2 |
| XPRE1 (2 pF), XPRE2 (1 pF), on pre | y or not pre (slow rise) | P2E and pre (slow rise) | S1 and pre | as DAC1's, on pre; TFP late in P2 | 2 pF (VREF + V_X1) out of X1, 1 pF (VREF + V_X2) out of X2, once after RST |

y = P1E and S1. A slow rise is `ectl_slow`: a 1 uA copy of the VDDL bias diode through a
minimum-size switch, pulled down at full speed (R-12, R-20). Each IN side keeps its VSS path
from CK's rise until its TI has closed, and its X side goes to VSS on y, after TI, so no IN
side is left floating when a switch opens on it (R-19).

S1 = P1 and (P1E or P2E), S2 = P2 and (P1E or P2E): the IN sides move two gates after the X sides
close and stop two gates after they open (bottom-plate sampling). A disabled branch keeps both
sides at VSS all clock and moves no charge. D changes once a clock, mid-P1 (the register is
clocked by CKD, P1 delayed about 85 ns by an RC), while DAC1's and DAC2's X sides are held at
VSS, so their IN sides settle to VREF or VSS before P1 ends whatever the order of their switches.

Rate limits (DR-3, R-3): in phase 2 the X sides join X1 and X2 while the IN sides float, then the
IN sides move through rppd: C_s2 draws its sample from V1 through 20 kohm (tau ~ 10 ns), DAC2's
and DACB's IN sides fall through 21 and 78 kohm (tau ~ 10 ns), DAC1's through 24 kohm (tau ~ 23
ns; BX1's current-starved rise delays it about 20 ns) and, from CKD's fall about 65 ns into P2
to the end of P2, through a 10-square path that ends the fall (TF1). So the OTAs follow, and X1,
the cell's V-, stays within 0.15 V of VCM.

## erita_ctrl

CK high gives P1, CK low P2 (2 MHz). A cross-coupled NOR generator lets each phase rise only
after the other has fallen and its RC-delayed copy (rppd and cmim, so the gap follows R and C
rather than the gate speed) has fallen too: the gap is at least 10 ns at every corner. P1E and
P2E fall a slow inverter pair before P1 and P2 and rise after them. CKC, the comparator's strobe,
is P1 from its own driver. The bit register, a six-NAND edge-triggered flip-flop cleared by RSTX,
captures the comparator's Q on CKD (CKC through 150 kohm and 0.8 pF, about 85 ns), so D and DB
change once a clock, mid-P1, and hold through the next P2 (DR-14). The early phases' delay is a
40 kohm rppd into 150 fF and two minimum inverters (R-12); the slow edges take their current
from a PMOS diode on VDDL fed by a 1 uA sink on erita_bias's VBN (R-20).

Reset (R-13, R-17, R-18): two more flops on CKD, cleared by RSTX. na goes high on the first CKD
after RST's fall and nb one CKD later. RSI = not na holds XRS1 and XRS2 (the integrators
shorted, the loops closed) until that CKD, so the loop always starts mid-P1, whatever the phase
of RST's fall; pre = na and not nb is high for that one clock and enables the two preset
branches in the P2 that follows. If RST's release races a CKD edge, na, nb, RSI and pre all move
one clock later together.

## erita_top and the whole-circuit decks

The modulator of the architecture's block diagram: the cell behind its TM = 0 T-switch into X1;
OTA1 with C_int1 = 3.2 pF; DAC1; C_s2, DAC2 and DACB into X2; OTA2 with C_int2 = 2.0 pF; the
comparator on V2 against VREFC. At TM = 1 the cell goes to DUMP, held near VCM by a
diode-connected NMOS, and TPAD to X1; at TM = 0 DUMP is held at VCM by its own switch and the
dump device's gate is at VSS (R-4).

After RST (R-13): the presets take 2 pF (VREF + VCM) out of X1 and 1 pF (VREF + VCM) out of X2 in
the first P2, so V1 lands near 1.0-1.3 V and V2 near 1.5 V, inside their ranges over µ = 0.25 to
0.9 (`model/loop.py`, reset_settling: every later V1 and V2 within 20 mV of its steady range
after 6 clocks, 9 with both presets 5 % low; without the X2 branch 37 clocks, V1 down to 0.1 V).
No switch holds X1 or X2 at VCM and none presets V1 or V2 against an OTA output (R-17, R-18).

The whole-circuit runs start in two steps (R-5, R-16; `model/whole.py`). `benches/powerup.sp`
ramps VDD, VDDD and VREF from 0 V in 1 us under RST with CLK low (its first point needs no DC
solution) and runs 16 us at a 5 ns step ceiling (20 ns stopped at fast, -40 C with the centroid
array); its last node voltages become nodesets, from which Newton finds the DC point of
`benches/modulator.sp` with the supplies up, RST high and CLK low. There CLK starts at 0.5 us,
RST falls at 1.5 us, then 10 settling clocks after RST's first clock (`model/design.py`) and the
counted clocks: 256 in `make sim`, 32 in CI's `modulator` run (supply_current).
`model/modulator_temps.py` runs the same deck at -40, 25 and 125 C, two at a time, counting 128
clocks at typical, 25 C and 64 elsewhere; it keeps every node of those runs and of their
power-ups for the device stress (`model/hv_stress.py`: |Vgs|, |Vgd|, |Vgb|, npn Vce and the
lowest node against VSS), measures X1, V1, V2 and VCM from RST's fall (`model/after_reset.py`),
and drives the cell check (`benches/cell_x1.sp`) with X1's waveform at -40 and 125 C.
`benches/reset_cases.sp` (`model/reset_cases.py`) runs RST after a TM change (released on CLK's
falling edge) and after a 4 us clock gap (released 100 ns into P1), 16 clocks each.
