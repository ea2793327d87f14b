* dac_tran: DAC1's and C_s2's charge per clock in the whole modulator, against replica cmim (R-7, R-8, R-15), and DAC1's IN-side fall (DR-3)
* erita_top's lines with two 0 V ammeters (VAM1 from X1 to DAC1's X side, VAM2 from C_s2's X
* side to X2); the OTAs with C_int1 and C_int2 hold X1 and X2, D comes from the comparator.
* model/dac_tran.py runs this deck twice at each temperature: with powerup=1 the supplies ramp
* from 0 V in 2 us under RST with CLK low (5 ns ceiling, uic, as benches/powerup.sp); with
* powerup=0 the operating point is solved by Newton from that run's last state (state.inc), CLK
* starts at tck0, RST falls at trst (model/design.py), and the run stops at the loop's first
* turn after the settling clocks (a D = 0 after a D = 1), where it measures that '1' clock and
* that '0' clock.
* DAC1's charge on the '1' clock (q_pc), from node voltages, not an integrated current (R-15).
* From X1's side, not the plates': C_ref times the plates' step misses the charge X1 gives the
* X side's parasitics (XCPB, the switches' junctions), part of the ~2 fC (0.13 %) measured.
* The charge held on X1 is S = C_int1 (X1 - V1) + C_w1 X1. Over the window from 20 ns before
* P2E rises to 40 ns after it falls, q = Q_cell - dS, where Q_cell, the charge through the cell
* filter's resistor XRF, is the integral of V(XF) - V(X1) scaled by dS over the quiet stretch of
* phase 1 before it (175 to 20 ns before P2E rises: only XRF feeds X1 there). C_int1 is the
* replica's cmim density times XCI1's area plus the kit's perimeter term. integ(i(vam1)) over the
* same window must agree within 1 % (q_integ_pc, a cross-check of sign and scale only).
* q_err_pct = 100 (q - q_ideal)/q_ideal, q_ideal = C_ref (VREF + X1), VREF 5 ns before P1E falls,
* X1 5 ns before P2E falls; q_idle_fc, DAC1's charge on the '0' clock (ammeter). C_s2, both clocks:
* q2_err_pct (the larger in size, ammeter; its limit is 20 times the ammeter's step spread)
* against C_s2 (V1 - X2), V1 at P2E's fall, X2 5 ns before. A charge of the wrong sign is an error.
* cref_pf, cs2_pf: replicas ramped 0 -> 1.6 V from 2 to 3 us, their charge from 2.2 to 2.8 us over
* 0.96 V (an error beyond 15 % of 1.5 fF/um2 + 0.04 fF/um).
* DAC1's IN side (tp), '1' clock: tp_fall_ns from 90 % to 10 % of its highest value in phase 2
* (rate limit, DR-3); settle_ppm, the larger of |tp - bp - VREF| 5 ns before P1E falls and
* |tp| + |bp - X1| 5 ns before P2E falls, over VREF + X1.
.param powerup=0 tck0=0.5u trst=1.5u
.csparam powerup={powerup} tck0={tck0} tclk=500n trst={trst} nclk=40 settle=10
* the power-up run's last state as nodesets (written by model/dac_tran.py; empty for the power-up)
.include state.inc

VSS  VSS 0 0
.if (powerup == 1)
* power-up: every source from 0 V (the all-zero state, uic), RST high, CLK low
VDDS VDD 0 PWL(0 0 2u {vdd})
VDDDS VDDD 0 PWL(0 0 2u {vddd})
VREFS vrefs 0 PWL(0 0 2u 1.2)
VCLK clks 0 0
VRST rsts 0 PWL(0 0 2u {vddd})
VPAD tpads 0 PWL(0 0 2u 0.45)
.else
* clocked: supplies up, RST high until trst, CLK from tck0 (1.2 V CMOS, 5 ns edges)
VDDS VDD 0 dc {vdd}
VDDDS VDDD 0 dc {vddd}
VREFS vrefs 0 dc 1.2
VCLK clks 0 PULSE(0 {vddd} {tck0} 5n 5n 245n 500n)
VRST rsts 0 PWL(0 {vddd} {trst} {vddd} {trst+5e-9} 0)
VPAD tpads 0 dc 0.45
.endif
* VREF 1.2 V behind 1 kohm; the 1.2 V inputs through 50 ohm; TM = 0
RREF vrefs VREF 1k
RCLK clks CLK 50
RRST rsts RST 50
VTM tms 0 0
RTM tms TM 50
* the test pad, unused at TM = 0: 10 kohm to 0.45 V stands for the tester
RPAD tpads TPAD 10k
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl BS 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl BS VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u

* ---- erita_top's lines ----------------------------------------------------------------
XIO   VDD VSS VDDD VDDL CLK TM RST D CK TMX TMXB RSTX BS erita_io
XCTRL VDDL VSS VBN CK RSTX CKC Q D DB P1E P2E BV1 BX1 TI1 TIB1 TV1 TF1 BV2 BX2 TI2 TIB2 TV2
+ S1 S1B S2 S2B BVB TVB BVP BXP TIP TIBP TVP TFP RSI erita_ctrl
XBIAS VDD VSS VREF VBP VBPC VBNC VBN VCM erita_bias
XPTAT VDD VNC VSS erita_ptat
XSA1 VNC  TMXB MA   VSS sg13_hv_nmos w=1.5u l=0.6u
XSA2 MA   TMXB XF   VSS sg13_hv_nmos w=1.5u l=0.6u
XRF  XF   X1   VSS  rppd w=0.5u l=38.5u b=0
XCF  VNC  VSS  cap_cmim w=57.7u l=57.7u
XSA3 MA   TMX  VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XSD  VNC  TMX  DUMP VSS sg13_hv_nmos w=1.5u l=0.6u
XSDV DUMP TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XMDP DUMP GD   VSS  VSS sg13_hv_nmos w=20u l=0.6u
XDG1 GD   TMX  DUMP VSS sg13_hv_nmos w=0.5u l=0.6u
XDG2 GD   TMXB VSS  VSS sg13_hv_nmos w=0.5u l=0.6u
XST1 TPAD TMX  MT   VSS sg13_hv_nmos w=1.5u l=0.6u
XST2 MT   TMX  X1   VSS sg13_hv_nmos w=1.5u l=0.6u
XST3 MT   TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XCI1  X1 V1 cap_cmim w=40u l=53.3u
XOTA1 VDD VSS VCM X1 V1 VBP VBPC VBNC VBN erita_ota mult={ota_mult1}
VAM1  X1 X1A 0
XDAC1 VDDL VSS VREF X1A BV1 BX1 TI1 TIB1 TV1 TF1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
XRS1  X1 RSI V1 VSS sg13_hv_nmos w=1u l=0.6u
XCI2  X2 V2 cap_cmim w=40u l=33.3u
XOTA2 VDD VSS VCM X2 V2 VBP VBPC VBNC VBN erita_ota mult={ota_mult2}
XCS2  VDDL VSS V1 X2C P1E P2E S2 S2B S1 VSS erita_dac cw=16u cl=20.83u ri=77 rv=40
VAM2  X2C X2 0
XDAC2 VDDL VSS VREF X2 BV2 BX2 TI2 TIB2 TV2 VSS erita_dac cw=16u cl=19.58u ri=8 rv=80
XDACB VDDL VSS VREF X2 BVB P2E S1 S1B TVB VSS erita_dac cw=8u cl=10u ri=8 rv=300
XRS2  X2 RSI V2 VSS sg13_hv_nmos w=1u l=0.6u
XPRE1 VDDL VSS VREF X1 BVP BXP TIP TIBP TVP TFP erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
XPRE2 VDDL VSS VREF X2 BVP BXP TIP TIBP TVP TFP erita_dac cw=20u cl=33.3u ri=8 rv=80 rf=80
XRVC  VREF VREFC VSS rppd w=0.5u l=96u b=0
XCVC  VREFC VSS cap_cmim w=18u l=18.5u
XCMP  VDDL VSS V2 VREFC CKC RSTX Q QB erita_cmp
XW1 X1   VSS cparasitic c=20f
XW2 X2   VSS cparasitic c=15f
XW3 V1   VSS cparasitic c=20f
XW4 V2   VSS cparasitic c=15f
XW5 VNC  VSS cparasitic c=10f
XW6 D    VSS cparasitic c=10f
XW7 DB   VSS cparasitic c=10f

* ---- replicas of DAC1's and C_s2's cmim, measured at this corner -------------------------
VCR1 cr1 0 PWL(0 0 2u 0 3u 1.6)
XCR1 cr1 0 cap_cmim w=20u l=32u
VCR2 cr2 0 PWL(0 0 2u 0 3u 1.6)
XCR2 cr2 0 cap_cmim w=16u l=20.83u

* KLU and a 0.5 ns step ceiling (1 ns stopped at fast with "timestep too small"; the long modulator runs
* need it as well)
.option klu
.save v(x1) v(x2) v(v1) v(xf) v(vcm) v(vref) v(d) v(p1e) v(p2e) v(vddl) v(xdac1.tp) v(xdac1.bp)
+ i(vam1) i(vam2) i(vcr1) i(vcr2)
.tran 0.5n 30u 0 0.5n

.control
if powerup gt 0
  * ---- power-up: its last node voltages become the clocked run's nodesets --------------
  tran 5n 16u 0 5n uic
  wrnodev powerup.ic
  let powerup_points = length(time)
  echo "powerup_points = $&powerup_points"
else
  * ---- run clock by clock until the loop's first turn (a D = 0 after a D = 1) ------------
  * from the first clock that starts after RST's fall
  let kc = floor((trst - tck0)/tclk + 1e-3) + 1
  let dprev = 0
  let kturn = -1
  * the turn counts from the settling clocks on (model/design.py): the reset presets' tail is not
  * the loop's steady pattern
  let kmin = kc + settle
  let ts = tck0 + (kc + 1)*tclk + 100n
  stop when time > $&ts
  run
  while kc lt nclk
    let nt = length(time)
    let iv = vector(nt)
    let tq = tck0 + kc*tclk + 370n
    let iq = vecmax((time le tq)*iv)
    let vdq = v(d)
    let vlq = v(vddl)
    let dk = vdq[iq] gt vlq[iq]/2
    echo "clock $&kc: D $&dk"
    if (dk eq 0) & (dprev eq 1) & (kc ge kmin)
      let kturn = kc
      break
    end
    let dprev = dk
    let kc = kc + 1
    delete all
    let ts = tck0 + (kc + 1)*tclk + 100n
    stop when time > $&ts
    resume
  end
  let ok = 1
  if kturn lt 0
    echo "error: dac_tran: the loop did not turn (no D = 0 after a D = 1) within $&nclk clocks"
    let ok = 0
  end
  if ok gt 0
    let nt = length(time)
    let iv = vector(nt)
    let tt = time
    let vx1 = v(x1)
    let vx2 = v(x2)
    let vv1 = v(v1)
    let vcm = v(vcm)
    let vrf = v(vref)
    let vpe = v(p2e)
    let vp1 = v(p1e)
    let vdl = v(vddl)
    let vtp = v(xdac1.tp)
    let vbp = v(xdac1.bp)
    let qa1 = integ(i(vam1))
    let qa2 = integ(i(vam2))
    * replicas: the charge their sources gave from 2.2 to 2.8 us (a constant current, away from
    * the ramp's corners) over the 0.96 V they rose there
    let qr1 = integ(-i(vcr1))
    let qr2 = integ(-i(vcr2))
    let tw = vector(2)
    let tw[0] = 2.2u
    let tw[1] = 2.8u
    let qw1 = vector(2)
    let qw2 = vector(2)
    let m = 0
    while m lt 2
      let ia = vecmax((tt le tw[m])*iv)
      let fa = (tw[m] - tt[ia])/(tt[ia+1] - tt[ia])
      let qw1[m] = qr1[ia] + fa*(qr1[ia+1] - qr1[ia])
      let qw2[m] = qr2[ia] + fa*(qr2[ia+1] - qr2[ia])
      let m = m + 1
    end
    let cref = (qw1[1] - qw1[0])/0.96
    let cs2 = (qw2[1] - qw2[0])/0.96
    let cref_nom = 1.5e-15*20*32 + 0.04e-15*2*(20 + 32)
    let cs2_nom = 1.5e-15*16*20.83 + 0.04e-15*2*(16 + 20.83)
    if (abs(cref/cref_nom - 1) gt 0.15) | (abs(cs2/cs2_nom - 1) gt 0.15)
      echo "error: dac_tran: a replica cmim measures more than 15 % from its nominal value"
      let ok = 0
    end
    * C_int1 (XCI1, 40 x 53.3 um): the replica's area density (its perimeter part, the kit's fixed
    * 0.04 fF/um, taken off) times XCI1's area, plus XCI1's perimeter part; C_w1, X1's 20 fF
    * wire load (XW1), follows the cap corner as the density does
    let carea = (cref - 0.04e-15*2*(20 + 32))/(20*32)
    let cint1 = carea*40*53.3 + 0.04e-15*2*(40 + 53.3)
    let cw1 = 20e-15*carea/1.5e-15
    let sx1 = cint1*(vx1 - vv1) + cw1*vx1
    let gx1 = integ(v(xf) - vx1)
    let q_c = vector(2)
    let q2e_c = vector(2)
    let j = 0
    while j lt 2
      let kk = kturn - 1 + j
      let t0 = tck0 + kk*tclk
      let iq = vecmax((tt le t0 + 370n)*iv)
      let vh = vdl[iq]/2
      * P1E's fall, P2E's rise and P2E's fall of this clock
      let i1 = vecmin(iv + nt*(1 - (vp1 lt vh)*(tt ge t0 + 150n)*(tt le t0 + 300n)))
      let ir = vecmin(iv + nt*(1 - (vpe gt vh)*(tt ge t0 + 200n)*(tt le t0 + 300n)))
      let ifl = vecmin(iv + nt*(1 - (vpe lt vh)*(tt ge t0 + 350n)*(tt le t0 + 600n)))
      let edges = (i1 lt nt)*(ir lt nt)*(ifl lt nt)*(i1 gt 0)*(ir gt 0)*(ifl gt 0)
      if edges gt 0
        let edges = (vp1[i1-1] ge vh)*(vpe[ir-1] le vh)*(vpe[ifl-1] ge vh)
      end
      if edges eq 0
        echo "error: dac_tran: no P1E or P2E edges in clock $&kk"
        let ok = 0
        break
      end
      let t1 = tt[i1-1] + (tt[i1] - tt[i1-1])*(vh - vp1[i1-1])/(vp1[i1] - vp1[i1-1])
      let tr = tt[ir-1] + (tt[ir] - tt[ir-1])*(vh - vpe[ir-1])/(vpe[ir] - vpe[ir-1])
      let tf = tt[ifl-1] + (tt[ifl] - tt[ifl-1])*(vh - vpe[ifl-1])/(vpe[ifl] - vpe[ifl-1])
      let k1 = vecmax((tt le t1 - 5n)*iv)
      let kb = vecmax((tt le tr - 5n)*iv)
      let kf = vecmax((tt le tf)*iv)
      let ke = vecmax((tt le tf - 5n)*iv)
      let dx1 = abs(vx1[kb] - vcm[kb])
      if abs(vx1[ke] - vcm[ke]) gt dx1
        let dx1 = abs(vx1[ke] - vcm[ke])
      end
      let dx2 = abs(vx2[kb] - vcm[kb])
      if abs(vx2[ke] - vcm[ke]) gt dx2
        let dx2 = abs(vx2[ke] - vcm[ke])
      end
      if (dx1 gt 10m) | (dx2 gt 10m)
        echo "error: dac_tran: clock $&kk: X1 or X2 more than 10 mV from VCM (|X1 - VCM| $&dx1 V, |X2 - VCM| $&dx2 V), an OTA is not in its range"
        let ok = 0
      end
      * ammeter charges from 20 ns before P2E's rise to 40 ns after its fall
      let ka = vecmax((tt le tr - 20n)*iv)
      let kz = vecmax((tt le tf + 40n)*iv)
      let q1 = qa1[kz] - qa1[ka]
      let q2 = qa2[kz] - qa2[ka]
      let q2i = cs2*(vv1[kf] - vx2[ke])
      if q2 le 0
        echo "error: dac_tran: clock $&kk: C_s2 takes charge from X2 ($&q2 C), the wrong sign"
        let ok = 0
      end
      let q_c[j] = q1
      let q2e_c[j] = 100*(q2 - q2i)/q2i
      if j eq 0
        * DAC1 fires. Its charge from node voltages: S and the integral G of V(XF) - V(X1) at
        * the quiet stretch's start, the window's start and the window's end, interpolated; and
        * at the ends of the next clock's quiet stretch, with V1 after the step (r_cell_post_kohm
        * against r_cell_kohm: what leaks into X1 with V1, for the record)
        let tw3 = vector(5)
        let tw3[0] = tr - 175n
        let tw3[1] = tr - 20n
        let tw3[2] = tf + 40n
        let tw3[3] = tr + 325n
        let tw3[4] = tr + 480n
        let sw = vector(5)
        let gw = vector(5)
        let m = 0
        while m lt 5
          let ia = vecmax((tt le tw3[m])*iv)
          let fa = (tw3[m] - tt[ia])/(tt[ia+1] - tt[ia])
          let sw[m] = sx1[ia] + fa*(sx1[ia+1] - sx1[ia])
          let gw[m] = gx1[ia] + fa*(gx1[ia+1] - gx1[ia])
          let m = m + 1
        end
        let dsq = sw[1] - sw[0]
        let dgq = gw[1] - gw[0]
        if (dsq le 0) | (dgq le 0)
          echo "error: dac_tran: clock $&kk: no charge from the cell's path into X1 in phase 1 (dS $&dsq C, integral of V(XF) - V(X1) $&dgq Vs)"
          let ok = 0
          break
        end
        let qcell = dsq*(gw[2] - gw[1])/dgq
        let qv = qcell - (sw[2] - sw[1])
        let qid = cref*(vrf[k1] + vx1[ke])
        if q1 le 0
          echo "error: dac_tran: DAC1 gives charge to X1 ($&q1 C), the wrong sign"
          let ok = 0
        end
        if abs(qv - q1) gt 0.01*abs(q1)
          echo "error: dac_tran: DAC1's charge from node voltages ($&qv C) and from the ammeter ($&q1 C) differ by more than 1 %"
          let ok = 0
        end
        let q_pc = qv*1e12
        let q_integ_pc = q1*1e12
        let q_ideal_pc = qid*1e12
        let q_err_pct = 100*(qv - qid)/qid
        let q_err_integ_pct = 100*(q1 - qid)/qid
        let cint1_pf = cint1*1e12
        let i_cell_ua = 1e6*dsq/(tw3[1] - tw3[0])
        let r_cell_kohm = 1e-3*dgq/dsq
        let r_cell_post_kohm = 1e-3*(gw[4] - gw[3])/(sw[4] - sw[3])
        let mw = (tt ge tr)*(tt le tf)
        let tpmax = vecmax(vtp*mw)
        let im = vecmin(iv + nt*(1 - (vtp ge tpmax)*mw))
        let i90 = vecmin(iv + nt*(1 - (vtp lt 0.9*tpmax)*(iv gt im)*mw))
        let i10 = vecmin(iv + nt*(1 - (vtp lt 0.1*tpmax)*(iv gt im)*mw))
        if (i90 ge nt) | (i10 ge nt)
          echo "error: dac_tran: DAC1's IN side does not fall to 10 % in phase 2"
          let ok = 0
        else
          let t90 = tt[i90-1] + (tt[i90] - tt[i90-1])*(0.9*tpmax - vtp[i90-1])/(vtp[i90] - vtp[i90-1])
          let t10 = tt[i10-1] + (tt[i10] - tt[i10-1])*(0.1*tpmax - vtp[i10-1])/(vtp[i10] - vtp[i10-1])
          let tp_fall_ns = (t10 - t90)*1e9
        end
        let fs = vrf[k1] + vx1[ke]
        let settle_p1_ppm = 1e6*abs(vtp[k1] - vbp[k1] - vrf[k1])/fs
        let settle_p2_ppm = 1e6*(abs(vtp[ke]) + abs(vbp[ke] - vx1[ke]))/fs
        let settle_ppm = settle_p1_ppm
        if settle_p2_ppm gt settle_p1_ppm
          let settle_ppm = settle_p2_ppm
        end
        let vref_v = vrf[k1]
        let x1_v = vx1[ke]
      end
      let j = j + 1
    end
  end
  if ok gt 0
    let cref_pf = cref*1e12
    let cs2_pf = cs2*1e12
    let q_idle_fc = q_c[1]*1e15
    let q2_err_pct = q2e_c[0]
    if abs(q2e_c[1]) gt abs(q2e_c[0])
      let q2_err_pct = q2e_c[1]
    end
    let q2_err_d1_pct = q2e_c[0]
    let q2_err_d0_pct = q2e_c[1]
    let turn_clock = kturn
    print turn_clock cref_pf cs2_pf cint1_pf vref_v x1_v i_cell_ua r_cell_kohm r_cell_post_kohm
    print q_pc q_ideal_pc q_err_pct q_integ_pc q_err_integ_pct q_idle_fc
    print q2_err_d1_pct q2_err_d0_pct q2_err_pct
    print tp_fall_ns settle_p1_ppm settle_p2_ppm settle_ppm
  end
end
.endc
.end
