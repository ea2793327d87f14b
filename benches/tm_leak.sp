* Erita TM = 0 leakage into X1: the test-mode switches, the reset switch, DAC1's and the preset's X switches (R-4, DR-4)
* The cell, its T-switches and the first integrator as erita_top draws them (the device lines are
* erita_top's, checked by tests/test_review_runs.py), with a 0 V probe at each path's terminal.
* X1 is held at VCM by OTA1 in its integrator; the cell's current integrates on C_int1, so V1
* starts 0.9 V below VDD (.ic) and falls at I_T/C_int1 (0.3 to 0.8 V/us): the window, 0.6 to 1.4 us,
* keeps V1 inside OTA1's output range. RST and CLK are low and TM = 0; the bit register starts
* cleared (D = 0, DB = 1), so DAC1's X switch is off and its bottom plate is at VSS.
* Currents are in nA, signed as charge into X1 (a path that takes current from the cell's way
* to X1, or out of X1, is negative); leak_sum_na is their sum, leak_abs_na the sum of their
* magnitudes; vcm_load_na is the current the dump path draws from VCM.

* supplies: VDD, VDDD at the corner; VREF 1.2 V behind 1 kohm
VDD  vdd 0 dc {vdd}
VDDD vddd 0 dc {vddd}
VREF vrefs 0 dc 1.2
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm, all low: CLK, RST, TM = 0
VCLK clks 0 dc 0
RCLK clks clk 50
VRST rsts 0 dc 0
RRST rsts rst 50
VTM tms 0 dc 0
RTM tms tm 50
* the test pad at a tester's level: 0.45 V behind 10 kohm
VPAD tpads 0 dc 0.45
RPAD tpads tpad 10k

XIO   vdd 0 vddd vddl clk tm rst d ck tmx tmxb rstx bs erita_io
XCTRL vddl 0 vbn ck rstx ckc q d db p1e p2e bv1 bx1 ti1 tib1 tv1 tf1 bv2 bx2 ti2 tib2 tv2
+ s1 s1b s2 s2b bvb tvb bvp bxp tip tibp tvp tfp rsi erita_ctrl
XBIAS vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* ---- the cell and its T-switches (erita_top), probed ------------------------------------
XPTAT vdd vn 0 erita_ptat
* I_T: the current out of the cell's V-
VPT   vn vnc 0
XSA1 vnc  tmxb ma   bsa sg13_hv_nmos w=1.5u l=0.6u
XSA2 ma   tmxb xa   bsa sg13_hv_nmos w=1.5u l=0.6u
* the cell filter of erita_top: its cap on the cell's side of the I_T probe, its resistor past
* the switch probe, so neither's settling current falls between the probes
XCF  vn   0    cap_cmim w=57.7u l=57.7u
XRF  xf   x1   0  rppd w=0.5u l=38.5u b=0
* the on switches' junctions to the substrate
VPSAB bsa 0 0
VPXA  xa xf 0
VPSA3 ma ma3 0
XSA3 ma3  tmx  vcm  0 sg13_hv_nmos w=0.5u l=0.6u
VPSD  vnc vnd 0
XSD  vnd  tmx  dump 0 sg13_hv_nmos w=1.5u l=0.6u
VPDV  vcm vcmd 0
XSDV dump tmxb vcmd 0 sg13_hv_nmos w=0.5u l=0.6u
XMDP dump gd   0  0 sg13_hv_nmos w=20u l=0.6u
XDG1 gd   tmx  dump 0 sg13_hv_nmos w=0.5u l=0.6u
XDG2 gd   tmxb 0  0 sg13_hv_nmos w=0.5u l=0.6u
VPST1 tpad tpd 0
XST1 tpd  tmx  mt   0 sg13_hv_nmos w=1.5u l=0.6u
XST2 mt   tmx  xt   0 sg13_hv_nmos w=1.5u l=0.6u
VPST2 xt x1 0
XST3 mt   tmxb vcm  0 sg13_hv_nmos w=0.5u l=0.6u

* ---- first integrator (erita_top), probed -----------------------------------------------
XCI1  x1 v1 cap_cmim w=40u l=53.3u
XOTA1 vdd 0 vcm x1 v1 vbp vbpc vbnc vbn erita_ota mult={ota_mult1}
XDAC1 vddl 0 vref xd bv1 bx1 ti1 tib1 tv1 tf1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
VPDA  xd x1 0
XPRE1 vddl 0 vref xp bvp bxp tip tibp tvp tfp erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
VPPR  xp x1 0
XRS1  xr rsi v1 0 sg13_hv_nmos w=1u l=0.6u
VPRS  xr x1 0
* estimated wire loads of erita_top on these nets
XW1 x1   0 cparasitic c=20f
XW3 v1   0 cparasitic c=20f
XW5 vnc  0 cparasitic c=10f

* Initial guess for the cell (as ptat_line, referred to V- at 0.4 V); the start state: V1 high,
* X1 at VCM, the register cleared (qi low: DB high, D low), the reset release and preset spent
* (na, nb high: RSI and pre low)
.nodeset v(xptat.vb)=1.1 v(xptat.vc)=2.0 v(xptat.c1)=1.1 v(xptat.c8)=1.1 v(xptat.e8)=0.5
+ v(xptat.ga)={vdd-0.77} v(xptat.outb)={vdd-0.75} v(xptat.gf)={vdd-0.75} v(xptat.sa)={vdd-0.16}
+ v(xptat.sb)={vdd-0.16}
.ic v(v1)={vdd-0.9} v(x1)=0.4 v(xctrl.qi)=0
* the reset flops spent at VDDL's level (io_tran's nominal rail, 1.25 VDD - 1.6 V): an .ic at
* 2 V held them against VDDL and the operating point failed at fast; a nodeset alone let them
* fall to the cleared state (RSI high: the reset switch on, which the bench's check refuses)
.ic v(xctrl.na)={1.25*vdd-1.6} v(xctrl.nb)={1.25*vdd-1.6}

* pA currents: abstol below the default 1 pA
.option abstol=1e-15
.tran 1n 1.5u 0 5n

.control
run
meas tran it_a avg i(vpt) from=0.6u to=1.4u
meas tran sa3_a avg i(vpsa3) from=0.6u to=1.4u
meas tran sd_a avg i(vpsd) from=0.6u to=1.4u
meas tran sab_a avg i(vpsab) from=0.6u to=1.4u
meas tran st1_a avg i(vpst1) from=0.6u to=1.4u
meas tran st2_a avg i(vpst2) from=0.6u to=1.4u
meas tran rs1_a avg i(vprs) from=0.6u to=1.4u
meas tran dac1_a avg i(vpda) from=0.6u to=1.4u
meas tran pre1_a avg i(vppr) from=0.6u to=1.4u
meas tran xa_a avg i(vpxa) from=0.6u to=1.4u
meas tran dv_a avg i(vpdv) from=0.6u to=1.4u
meas tran x1_lo min v(x1) from=0.6u to=1.4u
meas tran x1_hi max v(x1) from=0.6u to=1.4u
meas tran vcm_v avg v(vcm) from=0.6u to=1.4u
meas tran v1_lo min v(v1) from=0.6u to=1.4u
meas tran v1_hi max v(v1) from=0.6u to=1.4u
meas tran d_hi max v(d) from=0.6u to=1.4u
meas tran bx1_hi max v(bx1) from=0.6u to=1.4u
meas tran bxp_hi max v(bxp) from=0.6u to=1.4u
meas tran rsi_hi max v(rsi) from=0.6u to=1.4u
meas tran vddl_v avg v(vddl) from=0.6u to=1.4u
meas tran vdd_v avg v(vdd) from=0.6u to=1.4u
* into X1, signed: paths that take current before X1 count negative
let i_sa3 = -sa3_a
let i_sd = -sd_a
let i_sab = -sab_a
let i_st2 = st2_a
let i_rs1 = rs1_a
let i_dac1 = dac1_a
let i_pre1 = pre1_a
let lsum = i_sa3 + i_sd + i_sab + i_st2 + i_rs1 + i_dac1 + i_pre1
let labs = abs(i_sa3) + abs(i_sd) + abs(i_sab) + abs(i_st2) + abs(i_rs1) + abs(i_dac1) + abs(i_pre1)
* what reaches X1 through the on switches against what the cell gives, less the diverted paths
let kcl = xa_a - (it_a + i_sa3 + i_sd + i_sab)
let dx1 = abs(x1_lo - vcm_v)
if abs(x1_hi - vcm_v) > dx1
  let dx1 = abs(x1_hi - vcm_v)
end
let ok = 1
if dx1 > 5m
  echo "error: tm_leak: X1 is not held at VCM by OTA1 in the window (off by $&dx1 V)"
  let ok = 0
end
if (v1_lo < 0.8) | (v1_hi > vdd_v - 0.6)
  echo "error: tm_leak: V1 left OTA1's output range in the window ($&v1_lo to $&v1_hi V)"
  let ok = 0
end
if (d_hi > vddl_v/2) | (bx1_hi > vddl_v/2) | (bxp_hi > vddl_v/2) | (rsi_hi > vddl_v/2)
  echo "error: tm_leak: the register, DAC1's or the preset's X switch or the reset switch is not off"
  let ok = 0
end
if (it_a < 0.5u) | (it_a > 4u)
  echo "error: tm_leak: the cell current $&it_a A is not the cell's"
  let ok = 0
end
* the transient's own error in a 2 uA sum is a few pA: 20 pA is a tenth of the budget
if abs(kcl) > 20p
  echo "error: tm_leak: the probes do not add up at the on switches ($&kcl A)"
  let ok = 0
end
if ok > 0
  let it_ua = it_a*1e6
  let i_sa3_na = i_sa3*1e9
  let i_sd_na = i_sd*1e9
  let i_sab_na = i_sab*1e9
  let i_st1_na = st1_a*1e9
  let i_st2_na = i_st2*1e9
  let i_rs1_na = i_rs1*1e9
  let i_dac1_na = i_dac1*1e9
  let i_pre1_na = i_pre1*1e9
  let leak_sum_na = lsum*1e9
  let leak_abs_na = labs*1e9
  let leak_ppm = 1e6*lsum/it_a
  let vcm_load_na = dv_a*1e9
  let x1_off_mv = 1000*dx1
  echo "it_ua = $&it_ua"
  echo "i_sa3_na = $&i_sa3_na"
  echo "i_sd_na = $&i_sd_na"
  echo "i_sab_na = $&i_sab_na"
  echo "i_st1_na = $&i_st1_na"
  echo "i_st2_na = $&i_st2_na"
  echo "i_rs1_na = $&i_rs1_na"
  echo "i_dac1_na = $&i_dac1_na"
  echo "i_pre1_na = $&i_pre1_na"
  echo "leak_sum_na = $&leak_sum_na"
  echo "leak_abs_na = $&leak_abs_na"
  echo "leak_ppm = $&leak_ppm"
  echo "vcm_load_na = $&vcm_load_na"
  echo "x1_off_mv = $&x1_off_mv"
end
.endc
.end
