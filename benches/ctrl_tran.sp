* ctrl_tran: erita_ctrl on its neighbours in erita_top: phase gaps, early phases, bottom-plate order, register timing, TF1
* Neighbours as in erita_top: erita_io makes VDDL and CK from CLK (1.2 V CMOS through 50 ohm,
* 5 ns edges) and RSTX from RST; erita_bias (on VDD and VREF) gives VBN; erita_cmp (INP = V2,
* INN = VREFC through the top's 50 kohm and 0.5 pF from VREF, 1.2 V behind 1 kohm) is strobed
* by CKC and gives Q; the four erita_dac branches of the top load the gate outputs (IN on
* VREF, C_s2's on V1); D drives BS through erita_io into a standard-cell input. V2 and V1:
* bench sources behind 1 kohm; the DACs' X sides: 0.4 V bench nodes behind 1 kohm (X1 for
* DAC1, X2 for the others).
* Start: DC point under RST with CLK low; CLK rises at 500 ns + k 500 ns (clock k); RST falls
* at 1.2 us, so clocks 0 and 1 must keep D = 0. V2 is 1.2 V +- 0.2 V by the bit pattern,
* set 280 ns into each clock (in phase 2, as OTA2 moves it in the top, 20 ns edges).
* Thresholds: fractions of vddl_v (VDDL's mean over clocks 1-11).
* Figures, over clocks 1-11 (clock 0 starts from the DC point):
*   gap_ns: smallest non-overlap of P1, P2 (xdut.p1, xdut.p2): from the falling phase
*     below 10 % to the rising phase above 10 %, at both ends of each phase.
*   early_ns: smallest lead of P1E over P1 and of P2E over P2, falling, at 50 %.
*   bp_order_ns: smallest delay from an X-side gate opening to the matching IN-side gate
*     opening, at 50 % (falling; rising for the PMOS gates TIB1, TIB2, S1B, S2B):
*     end of P1: P1E -> S1, S1B; BVB -> S1, S1B; BV1 -> TI1, TIB1 (D = 1);
*     BV2 -> TI2, TIB2 (D = 0);
*     end of P2: P2E -> S2, S2B, TVB; BX1 -> TV1, TF1 (D = 1); BX2 -> TV2 (D = 0).
*   td_reg_ns, td_reg_min_ns: largest and smallest delay from CKC rising to D crossing,
*     at 50 %, over the clocks where D changes (none is an error).
*   reg_errors: clocks in which D is not the expected bit (0 under RST, else the
*     comparator's decision) at above 90 % or below 10 % all the way from 5 ns after
*     its change (or from CKC's rise, where it keeps its level) to the end of the next P2.
*   bx1_rise_ns, bx1_rise_min_ns: largest and smallest rise of BX1 from 10 % to 90 %, over the
*     clocks with D = 1 (its first rise after 200 ns into the clock; none is an error).
*   tf1_errors: clocks in which TF1 rises above 10 % between P1's and P2's rise (10 %), or
*     in a phase 2 with D = 0, or does not reach 90 % in a phase 2 with D = 1 (phase 2
*     from P2's rise to the next P1's rise, at 10 %).
VDD   vdd  0 {vdd}
VDDD  vddd 0 {vddd}
VREFS vrefs 0 1.2
RREF  vrefs vref 1k
VCLK  clks 0 PULSE(0 {vddd} 500n 5n 5n 245n 500n)
RCLK  clks clk 50
VRST  rsts 0 PWL(0 {vddd} 1.2u {vddd} 1.205u 0)
RRST  rsts rst 50
VTM   tms 0 0
RTM   tms tm 50
XIO   vdd 0 vddd vddl clk tm rst d ck tmx tmxb rstx bs erita_io
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN   bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP   bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XBIAS vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
XDUT  vddl 0 vbn ck rstx ckc q d db p1e p2e bv1 bx1 ti1 tib1 tv1 tf1 bv2 bx2 ti2 tib2 tv2
+ s1 s1b s2 s2b bvb tvb bvp bxp tip tibp tvp tfp rsi erita_ctrl
XW6   d  0 cparasitic c=10f
XW7   db 0 cparasitic c=10f
* the comparator: V2 by the pattern 1 1 1 0 1 1 0 0 1 0 1 1 (strobes 0-11)
VV2   v2s 0 PWL(0 1.4 780n 1.4 800n 1.4 1280n 1.4 1300n 1.4 1780n 1.4 1800n 1.0
+ 2280n 1.0 2300n 1.4 2780n 1.4 2800n 1.4 3280n 1.4 3300n 1.0 3780n 1.0 3800n 1.0
+ 4280n 1.0 4300n 1.4 4780n 1.4 4800n 1.0 5280n 1.0 5300n 1.4 5780n 1.4 5800n 1.4)
RV2   v2s v2 1k
XW4   v2 0 cparasitic c=15f
XRVC  vref vrefc 0 rppd w=0.5u l=96u b=0
XCVC  vrefc 0 cap_cmim w=18u l=18.5u
XCMP  vddl 0 v2 vrefc ckc rstx q qb erita_cmp
* DAC branches of erita_top; V1 (C_s2's IN) 1.2 V behind 1 kohm
VV1   v1s 0 1.2
RV1   v1s v1 1k
VX1   x1s 0 0.4
RX1   x1s x1 1k
VX2   x2s 0 0.4
RX2   x2s x2 1k
XDAC1 vddl 0 vref x1 bv1 bx1 ti1 tib1 tv1 tf1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
XCS2  vddl 0 v1 x2 p1e p2e s2 s2b s1 0 erita_dac cw=16u cl=20.83u ri=77 rv=40
XDAC2 vddl 0 vref x2 bv2 bx2 ti2 tib2 tv2 0 erita_dac cw=16u cl=19.58u ri=8 rv=80
XDACB vddl 0 vref x2 bvb p2e s1 s1b tvb 0 erita_dac cw=8u cl=10u ri=8 rv=300
XPRE1 vddl 0 vref x1 bvp bxp tip tibp tvp tfp erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
XPRE2 vddl 0 vref x2 bvp bxp tip tibp tvp tfp erita_dac cw=20u cl=33.3u ri=8 rv=80 rf=80
* KLU and a 0.5 ns step ceiling: with 1 ns, ngspice stopped on "timestep too small" (node
* vref) at fast, 2.589 us, as CKD rose to take D = 1 in clock 4
.option klu
.save v(vddl) v(xdut.p1) v(xdut.p2) v(p1e) v(p2e) v(ckc) v(d) v(bv1) v(bx1) v(ti1) v(tib1)
+ v(tv1) v(tf1) v(bv2) v(bx2) v(ti2) v(tib2) v(tv2) v(s1) v(s1b) v(s2) v(s2b) v(bvb) v(tvb)
.control
tran 0.5n 6.55u 0 0.5n
* clock k: CLK rises at tc0 + k tclk; strobes 0-11 decide the pattern; RST until clock 2
let tc0 = 500n
let tclk = 500n
let nclk = 12
compose pat values 1 1 1 0 1 1 0 0 1 0 1 1
let krst = 2
let t1 = tc0 + tclk
let t2 = tc0 + nclk*tclk
meas tran vddl_v avg v(vddl) from=$&t1 to=$&t2
let vh = 0.5*vddl_v
let v10 = 0.1*vddl_v
let v90 = 0.9*vddl_v
let ok = 1
let gap = 1
let early = 1
let bpo = 1
let tdmax = 0
let tdmin = 1
let bxmax = 0
let bxmin = 1
let nbx = 0
let nreg = 0
let rerr = 0
let terr = 0
let dprev = 0
let k = 1
while k < nclk
  let tc = tc0 + k*tclk
  let ta = tc - 20n
  let tb = tc + 200n
  let te = tc + 450n
* D of this clock, after the register's change
  meas tran dv find v(d) at=$&tb
  let dk = dv gt vh
* a failed meas keeps the value it had: -1 marks an edge that did not come
  let f2 = -1
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let rn1 = -1
  let f1h = -1
  let f1e = -1
  let f2h = -1
  let f2e = -1
  let xs = -1
  let xsb = -1
  let zb = -1
  let zv = -1
  let bx10 = tb
  let bx90 = tb
  let xb = -1
  let xi = -1
  let xib = -1
  let ys = -1
  let ysb = -1
  let yb = -1
  let yv = -1
  let yf = te
  let tck = -1
* phases: P2 falls and P1 rises after the clock's rise, P1 falls and P2 rises after its fall
  meas tran f2 when v(xdut.p2)=$&v10 fall=1 td=$&ta
  meas tran r1 when v(xdut.p1)=$&v10 rise=1 td=$&ta
  meas tran f1 when v(xdut.p1)=$&v10 fall=1 td=$&tb
  meas tran r2 when v(xdut.p2)=$&v10 rise=1 td=$&tb
  meas tran rn1 when v(xdut.p1)=$&v10 rise=1 td=$&te
  meas tran f1h when v(xdut.p1)=$&vh fall=1 td=$&tb
  meas tran f1e when v(p1e)=$&vh fall=1 td=$&tb
  meas tran f2h when v(xdut.p2)=$&vh fall=1 td=$&te
  meas tran f2e when v(p2e)=$&vh fall=1 td=$&te
  meas tran tck when v(ckc)=$&vh rise=1 td=$&ta
* gates at the end of P1 and of P2
  meas tran xs when v(s1)=$&vh fall=1 td=$&tb
  meas tran xsb when v(s1b)=$&vh rise=1 td=$&tb
  meas tran zb when v(bvb)=$&vh fall=1 td=$&tb
  meas tran ys when v(s2)=$&vh fall=1 td=$&te
  meas tran ysb when v(s2b)=$&vh rise=1 td=$&te
  meas tran zv when v(tvb)=$&vh fall=1 td=$&te
  if dk eq 1
    meas tran xb when v(bv1)=$&vh fall=1 td=$&tb
    meas tran xi when v(ti1)=$&vh fall=1 td=$&tb
    meas tran xib when v(tib1)=$&vh rise=1 td=$&tb
    meas tran yb when v(bx1)=$&vh fall=1 td=$&te
    meas tran yv when v(tv1)=$&vh fall=1 td=$&te
    let bx10 = -1
    let bx90 = -1
    meas tran bx10 when v(bx1)=$&v10 rise=1 td=$&tb
    meas tran bx90 when v(bx1)=$&v90 rise=1 td=$&tb
    let yf = -1
    meas tran yf when v(tf1)=$&vh fall=1 td=$&te
  else
    meas tran xb when v(bv2)=$&vh fall=1 td=$&tb
    meas tran xi when v(ti2)=$&vh fall=1 td=$&tb
    meas tran xib when v(tib2)=$&vh rise=1 td=$&tb
    meas tran yb when v(bx2)=$&vh fall=1 td=$&te
    meas tran yv when v(tv2)=$&vh fall=1 td=$&te
  end
  let bad = (f2 lt ta) + (r1 lt ta) + (f1 lt tb) + (r2 lt tb) + (rn1 lt te) + (f1h lt tb)
  let bad = bad + (f1e lt tb) + (f2h lt te) + (f2e lt te) + (tck lt ta) + (xs lt tb)
  let bad = bad + (xsb lt tb) + (ys lt te) + (ysb lt te) + (xb lt tb) + (xi lt tb)
  let bad = bad + (xib lt tb) + (yb lt te) + (yv lt te) + (yf lt te) + (zb lt tb)
  let bad = bad + (zv lt te)
  let bad = bad + (bx10 lt tb) + (bx90 lt bx10) + (bx90 gt te)
  if bad gt 0
    echo "error: ctrl_tran: clock $&k: $&bad of the phase or gate edges did not come"
    let ok = 0
  else
* non-overlap at 10 %, at both ends of P1
    let g = r1 - f2
    if r2 - f1 lt g
      let g = r2 - f1
    end
    if g lt gap
      let gap = g
    end
* early phases at 50 %
    let g = f1h - f1e
    if f2h - f2e lt g
      let g = f2h - f2e
    end
    if g lt early
      let early = g
    end
* bottom-plate order: each X-side gate's opening before its IN-side gates'
    let g = xs - f1e
    if xsb - f1e lt g
      let g = xsb - f1e
    end
    if xs - zb lt g
      let g = xs - zb
    end
    if xsb - zb lt g
      let g = xsb - zb
    end
    if xi - xb lt g
      let g = xi - xb
    end
    if xib - xb lt g
      let g = xib - xb
    end
    if ys - f2e lt g
      let g = ys - f2e
    end
    if ysb - f2e lt g
      let g = ysb - f2e
    end
    if zv - f2e lt g
      let g = zv - f2e
    end
    if yv - yb lt g
      let g = yv - yb
    end
    if dk eq 1
      if yf - yb lt g
        let g = yf - yb
      end
    end
    if g lt bpo
      let bpo = g
    end
* BX1's rise (D = 1)
    if dk eq 1
      let tr = bx90 - bx10
      if tr gt bxmax
        let bxmax = tr
      end
      if tr lt bxmin
        let bxmin = tr
      end
      let nbx = nbx + 1
    end
* register: the expected bit, its change after CKC, its level to the end of the next P2
    let ex = 0
    if k ge krst
      let ex = pat[k]
    end
    let tw = tck
    if dk ne dprev
      let tdk = -1
      meas tran tdk when v(d)=$&vh cross=1 td=$&tck
      if (tdk lt tck) or (tdk gt tb)
        echo "error: ctrl_tran: clock $&k: D did not cross between CKC's rise and 200 ns"
        let ok = 0
      else
        let td = tdk - tck
        if td gt tdmax
          let tdmax = td
        end
        if td lt tdmin
          let tdmin = td
        end
        let nreg = nreg + 1
        let tw = tdk + 5n
      end
    end
    meas tran dmx max v(d) from=$&tw to=$&f2h
    meas tran dmn min v(d) from=$&tw to=$&f2h
    if ex eq 1
      if dmn lt v90
        let rerr = rerr + 1
      end
    else
      if dmx gt v10
        let rerr = rerr + 1
      end
    end
* TF1: off from P1's rise to P2's rise; in phase 2 (to the next P1's rise) on only with D = 1
    meas tran fmx max v(tf1) from=$&r1 to=$&r2
    meas tran fmx2 max v(tf1) from=$&r2 to=$&rn1
    if fmx gt v10
      let terr = terr + 1
    else
      if dk eq 1
        if fmx2 lt v90
          let terr = terr + 1
        end
      else
        if fmx2 gt v10
          let terr = terr + 1
        end
      end
    end
  end
  let dprev = dk
  let k = k + 1
end
if ok eq 1
  let gap_ns = 1e9*gap
  let early_ns = 1e9*early
  let bp_order_ns = 1e9*bpo
  let reg_errors = rerr
  let tf1_errors = terr
  echo "gap_ns = $&gap_ns"
  echo "early_ns = $&early_ns"
  echo "bp_order_ns = $&bp_order_ns"
  echo "reg_errors = $&reg_errors"
  echo "tf1_errors = $&tf1_errors"
  if nreg eq 0
    echo "error: ctrl_tran: D never changed, so no register delay"
  else
    let td_reg_ns = 1e9*tdmax
    let td_reg_min_ns = 1e9*tdmin
    echo "td_reg_ns = $&td_reg_ns"
    echo "td_reg_min_ns = $&td_reg_min_ns"
  end
  if nbx eq 0
    echo "error: ctrl_tran: no clock with D = 1, so no BX1 rise"
  else
    let bx1_rise_ns = 1e9*bxmax
    let bx1_rise_min_ns = 1e9*bxmin
    echo "bx1_rise_ns = $&bx1_rise_ns"
    echo "bx1_rise_min_ns = $&bx1_rise_min_ns"
  end
end
.endc
.end
