* Erita PTAT cell with its V- driven by X1's waveform from a whole-circuit run, through its T-switch (DR-3)
* model/cell_x1.py runs this deck twice in its run folder, after writing x1_source.inc there:
* VX1 drives X1 either with X1's waveform from the whole-circuit run at the same corner and
* temperature, or held still at VCM; the file also sets tw0 and tw1, the window of the run's
* counted clocks. q_c is the charge out of the cell's own VN pin in the window (VPX, on the
* cell's side of the filter: C_F's share as V_NC moves is not the cell's, R-14); rr_v/0.5 uA is
* a replica of the cell's R, for the check of the cell's state against its design current.
.include x1_source.inc

VDD  vdd 0 dc {vdd}
VDDD vddd 0 dc {vddd}
* VREF 1.2 V behind 1 kohm (erita_bias: VCM for the T-switches' off sides)
VREF vrefs 0 dc 1.2
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm: CLK and RST low, TM = 0 (the cell's path into X1 on)
VCLK clks 0 dc 0
RCLK clks clk 50
VRST rsts 0 dc 0
RRST rsts rst 50
VTM tms 0 dc 0
RTM tms tm 50
XIO   vdd 0 vddd vddl clk tm rst 0 ck tmx tmxb rstx bs erita_io
XBIAS vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
* BS (D held low: no bit register here) into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* the cell and its T-switches as erita_top draws them; a 0 V probe at the cell's VN pin
XPTAT vdd vnp 0 erita_ptat
VPX  vnp vnc 0
XSA1 vnc  tmxb ma   0 sg13_hv_nmos w=1.5u l=0.6u
XSA2 ma   tmxb xf   0 sg13_hv_nmos w=1.5u l=0.6u
XRF  xf   x1   0  rppd w=0.5u l=38.5u b=0
XCF  vnc  0    cap_cmim w=57.7u l=57.7u
XSA3 ma   tmx  vcm  0 sg13_hv_nmos w=0.5u l=0.6u
XSD  vnc  tmx  dump 0 sg13_hv_nmos w=1.5u l=0.6u
XSDV dump tmxb vcm  0 sg13_hv_nmos w=0.5u l=0.6u
XMDP dump gd   0  0 sg13_hv_nmos w=20u l=0.6u
XDG1 gd   tmx  dump 0 sg13_hv_nmos w=0.5u l=0.6u
XDG2 gd   tmxb 0  0 sg13_hv_nmos w=0.5u l=0.6u
XW5 vnc  0 cparasitic c=10f

* replica of the cell's R (same w, l) with 0.5 uA
IRR 0 rr dc 0.5u
XRR rr 0 0 rppd w=2u l=41.775u b=18

* the DC point's start: the whole-circuit power-up's last state at the same corner and
* temperature on this deck's transistor nodes, as nodesets (model/cell_x1.py writes it); the
* fixed guesses of ptat_line failed at slow, 125 C
.include cell_state.inc

* the waveform's own points are the time steps it needs; 1 ns at most, as the whole circuit
.option klu
.tran 1n {tw1} 0 1n
.meas tran q_c integ i(vpx) from={tw0} to={tw1}
.meas tran rr_v avg v(rr) from={tw0} to={tw1}
.meas tran x1_min_v min v(x1) from={tw0} to={tw1}
.meas tran x1_max_v max v(x1) from={tw0} to={tw1}
.meas tran vnc_min_v min v(vnc) from={tw0} to={tw1}
.end
