* erita_ptat: two-terminal PTAT current cell (AD590 principle), I_T = 3 nf (kT/q) ln 8 / R; doc/blocks.md.
.subckt erita_ptat VP VN VSS

* ---- PTAT core: Q1 two units, Q8 sixteen and the summing diode QS two units, one centroid in a
* ---- 5x4 array with dummies round it; separate instances so that mismatch is drawn per device.
* ---- selft=0: 0.2 uW per unit heats it by ~3 mK, and the model's self-heating node stalls at zero
* ---- current (start-up) and cold.
XQ1A C1 VB VN VSS npn13G2 Nx=1 selft=0
XQ1B C1 VB VN VSS npn13G2 Nx=1 selft=0
XQ8A C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8B C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8C C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8D C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8E C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8F C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8G C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8H C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8I C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8J C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8K C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8L C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8M C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8N C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8O C8 VB E8 VSS npn13G2 Nx=1 selft=0
XQ8P C8 VB E8 VSS npn13G2 Nx=1 selft=0
* R: 54.4 mV / 0.5 uA = 109 kohm of rppd (TC1 170 ppm/K, partly cancelling nf's +150 ppm/K).
* w = 2 um keeps its mismatch and edge error small; 418 squares, drawn as 19 stripes of 41.775 um
* with 18 bends (the model's leff is 836 um).
XR   E8 VN VSS rppd w=2u l=41.775u b=18

* ---- Summing diode: Q1's area at Q1's Vbe carries I_b and every non-core current (I_T = 3 I_b);
* ---- on the centroid, as its current follows its own temperature ~20 times faster than I_T's.
XQSA VB VB VN VSS npn13G2 Nx=1 selft=0
XQSB VB VB VN VSS npn13G2 Nx=1 selft=0

* ---- HV NMOS cascodes: gate VC = VB + Vgs(ND); ND has NA's size and carries MF's and the start-up
* ---- leg's current (~I_b), so C1 and C8 sit 0-5 mV above VB: Vcb ~ 0 and equal for Q1 and Q8
* ---- (Early effect matched), Vce = Vbe <= 0.75 V at any supply and temperature.
* ---- W/L = 4/2: near weak inversion at 0.5 uA (Vgs ~ 0.9-1.0 V with the body at VSS), L = 2 um
* ---- for output resistance; their drains keep > 0.8 V of Vds at 3.0 V, -40 C.
XNA  GA   VC C1 VSS sg13_hv_nmos w=4u l=2u ng=1
XNB  OUTB VC C8 VSS sg13_hv_nmos w=4u l=2u ng=1

* ---- PMOS quad, self-cascoded, all four gates on GA (branch A is the diode side).
* ---- Upper 12/6: 72 um2 for matching and flicker noise, moderate inversion (gm/Id ~ 12);
* ---- W/L = 2 keeps Vsg at 0.86 V at ss, -40 C, 0.36 uA (budget 0.9 V) and 0.64 V at ff, 125 C.
* ---- Lower 24/0.5 (W/L 48, 24 times the upper's): holds the upper device at Vsd 0.13-0.21 V
* ---- (ss -40 C to ff 125 C) and cascodes it. Drawn ABBA, n-well at VP.
* ---- The quad's gate capacitance (0.45 pF) against its gm (6 uS) is the loop's second pole, ~2 MHz.
XMA1 SA   GA VP VP sg13_hv_pmos w=12u l=6u ng=1
XMA2 GA   GA SA VP sg13_hv_pmos w=24u l=0.5u ng=2
XMB1 SB   GA VP VP sg13_hv_pmos w=12u l=6u ng=1
XMB2 OUTB GA SB VP sg13_hv_pmos w=24u l=0.5u ng=2

* ---- Gain stage: MF (gate OUTB) feeds the diode ND, whose source is VB: VC = VB + Vgs(ND).
* MF 4/2: moderate inversion at 0.24-0.6 uA; its Vsg (0.61-0.83 V) sits 20-50 mV below the quad's,
* so branch B's drain sits near branch A's (the self-cascode makes the rest negligible).
* RG: series gate resistor, the loop's probe point: ptat_loop injects across it (its current is
* known from RG, so no ideal element is drawn); RG*Cgs(MF) puts its pole near 1 GHz.
XRG  OUTB GF VSS rppd w=1u l=20u b=0
XMF  VC   GF VP VP sg13_hv_pmos w=4u l=2u ng=1
XND  VC   VC VB VSS sg13_hv_nmos w=4u l=2u ng=1

* ---- Compensation: dominant pole at OUTB, 1.44 pF to VP: unity gain at 0.32-0.44 MHz, well below
* ---- the quad's pole (and the right-half-plane zero that Q8's direct path puts near it): 68.8-73.6
* ---- deg of phase margin over corners and -40..125 C. A smaller CC slews faster at start-up but
* ---- loses phase quickly (1 pF: 60 deg at ff, 125 C). Referred to VP, so a kick on VN does not
* ---- reach MF's gate drive.
XCC  VP OUTB cap_cmim w=31u l=31u

* ---- Start-up leg: always on, from VP into VC, through ND into VB and QS. The loop takes its
* ---- current out of MF's, so it adds no error while it stays below I_b.
* One 0.3/100 HV PMOS, gate at VB (two 0.3/50 in series left a mid-node that the simulation drove
* to -8.7 V during the supply ramp, hv_stress): 63-200 nA over corners, 3.0-3.6 V and
* -40..125 C (Vsg = VP - VB, 1.8-2.7 V), at most 45 % of I_b (fast, -40 C, 3.6 V), so MF keeps
* >= 0.24 uA. |Vgs| stays below 3.3 V even when VN is kicked low. Into VC rather than VB: the leg
* biases the cascodes before the loop runs, so the npn collectors do not hang in saturation.
* Start-up time is set by CC slewing at the core's start-up currents (I(Q8) - I(Q1)), which scale
* with this leg: 1 % in 12.8 us after a 1 us ramp at ss, 3.0 V, -40 C; shorter legs (less than
* 0.3/100) would push the leg towards I_b at ff, -40 C, 3.6 V. Its own RC delay is ~1 us.
XMS  VC VB VP VP sg13_hv_pmos w=0.3u l=100u ng=1

.ends erita_ptat
