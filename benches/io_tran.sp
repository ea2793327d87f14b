* io_tran: erita_io on its loads in erita_top: the VDDL rail at the corner, its ripple, the shifters' delays and levels
* Loads as in erita_top: erita_ctrl (phases, strobe, register, DAC gates) and erita_cmp run on
* VDDL, the four erita_dac branches load the gate outputs (IN on VREF, 1.2 V behind 1 kohm,
* or on V1), TMX and TMXB drive the gate widths of the top's test T-switches (5.5 and 4.5 um
* of HV NMOS), RSTX its two reset switches (2 um) besides the logic, BS a standard-cell input
* (sg13g2_inv_1 sizes) on VDDD. The comparator's INP (V2) is a bench source behind 1 kohm
* (1.2 V +- 0.2 V by a bit pattern, set 280 ns into each clock), its INN the top's RC from
* VREF; the DACs' X sides are 0.4 V bench nodes behind 1 kohm.
* VDD at {vdd}, VDDD at {vddd}. CLK, TM, RST: VDDD levels through 50 ohm with 5 ns edges.
* Start: DC point under RST with CLK low (the idle rail: no clock, no logic current); CLK
* rises at 500 ns + k 500 ns (clock k, k = 0-8); RST falls at 1.2 us, rises at 4.1 us and
* falls at 4.6 us; TM is 1 from 2.6 to 3.6 us.
* Figures:
*   vddl_max_v, vddl_min_v: highest and lowest VDDL from 100 ns to the end (idle and
*     clocked, ripple included); vddl_idle_v: its mean from 100 to 500 ns;
*   vddl_ripple_mv: VDDL peak to peak from 1.5 to 4 us (clocked);
*   ck_delay_ns: CLK at VDDD/2 to CK at VDDL/2, worst of both edges over clocks 1-8;
*   rst_delay_ns, tm_delay_ns: RST to RSTX and TM to TMX and TMXB, worst over their edges;
*   bs_delay_ns: D at VDDL/2 to BS at VDDD/2, worst over D's edges from 1 to 5 us (none is
*     an error);
*   errors: CK, TMX, TMXB, RSTX and BS against CLK, TM, not TM, RST and D 30 ns earlier, at
*     45 points (550 ns + j 100 ns): above 80 % or below 20 % of their rail (VDDL's local
*     value, or VDDD's), else one error;
*   i_vdd_idle_ua: VDD current from 100 to 500 ns (the rail's bleed and the logic's leakage);
*   i_vdd_ua: VDD current over clocks 2 and 3 (1.5-2.5 us): the rail, the shifters, the
*     logic, the comparator and the DAC gates together (VDDD's currents are not in it).
VDD   vdd  0 {vdd}
VDDD  vddd 0 {vddd}
VREFS vrefs 0 1.2
RREF  vrefs vref 1k
VCLK  clks 0 PULSE(0 {vddd} 500n 5n 5n 245n 500n)
RCLK  clks clk 50
VRST  rsts 0 PWL(0 {vddd} 1.2u {vddd} 1.205u 0 4.1u 0 4.105u {vddd} 4.6u {vddd} 4.605u 0)
RRST  rsts rst 50
VTM   tms 0 PWL(0 0 2.6u 0 2.605u {vddd} 3.6u {vddd} 3.605u 0)
RTM   tms tm 50
XDUT  vdd 0 vddd vddl clk tm rst d ck tmx tmxb rstx bs erita_io
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN   bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP   bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u
* gate loads of erita_top's test T-switches and reset switches
XGT   0 tmx  0 0 sg13_hv_nmos w=5.5u l=0.6u
XGTB  0 tmxb 0 0 sg13_hv_nmos w=4.5u l=0.6u
XGR   0 rstx 0 0 sg13_hv_nmos w=2u l=0.6u
* erita_bias gives erita_ctrl its VBN, on a supply of its own (not in i_vdd)
VDDB  vddb 0 {vdd}
XBIAS vddb 0 vref vbp vbpc vbnc vbn vcm erita_bias
XCTRL vddl 0 vbn ck rstx ckc q d db p1e p2e bv1 bx1 ti1 tib1 tv1 tf1 bv2 bx2 ti2 tib2 tv2
+ s1 s1b s2 s2b bvb tvb bvp bxp tip tibp tvp tfp rsi erita_ctrl
XW6   d  0 cparasitic c=10f
XW7   db 0 cparasitic c=10f
* the comparator: V2 by the pattern 1 0 1 1 0 1 0 0 1 (strobes 0-8)
VV2   v2s 0 PWL(0 1.4 780n 1.4 800n 1.0 1280n 1.0 1300n 1.4 1780n 1.4 1800n 1.4
+ 2280n 1.4 2300n 1.0 2780n 1.0 2800n 1.4 3280n 1.4 3300n 1.0 3780n 1.0 3800n 1.0
+ 4280n 1.0 4300n 1.4)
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
* KLU and a 0.5 ns step ceiling (ctrl_tran, the same logic, stopped at fast with 1 ns)
.option klu
.save v(vddl) v(vddd) v(clk) v(ck) v(tm) v(tmx) v(tmxb) v(rst) v(rstx) v(d) v(bs) i(VDD)
.control
tran 0.5n 5u 0 0.5n
let ok = 1
meas tran vddl_max_v max v(vddl) from=100n to=5u
meas tran vddl_min_v min v(vddl) from=100n to=5u
meas tran vddl_idle_v avg v(vddl) from=100n to=500n
meas tran vlmx max v(vddl) from=1.5u to=4u
meas tran vlmn min v(vddl) from=1.5u to=4u
meas tran vlav avg v(vddl) from=1.5u to=4u
meas tran vddd_v avg v(vddd) from=100n to=5u
let vddl_ripple_mv = 1e3*(vlmx - vlmn)
let vh = 0.5*vlav
let vhd = 0.5*vddd_v
* CLK -> CK, clocks 1-8; a failed meas keeps the value it had: -1 marks a missing edge
let ckd = 0
let k = 1
while k < 9
  let t0 = 480n + k*500n
  let t1 = t0 + 250n
  let tc = -1
  let tk = -1
  let tcf = -1
  let tkf = -1
  meas tran tc when v(clk)=$&vhd rise=1 td=$&t0
  meas tran tk when v(ck)=$&vh rise=1 td=$&t0
  meas tran tcf when v(clk)=$&vhd fall=1 td=$&t1
  meas tran tkf when v(ck)=$&vh fall=1 td=$&t1
  if (tc lt t0) or (tk lt tc) or (tcf lt t1) or (tkf lt tcf) or (tk gt t1) or (tkf gt t1 + 250n)
    echo "error: io_tran: clock $&k: a CLK or CK edge did not come, or CK did not follow CLK"
    let ok = 0
  else
    if tk - tc gt ckd
      let ckd = tk - tc
    end
    if tkf - tcf gt ckd
      let ckd = tkf - tcf
    end
  end
  let k = k + 1
end
* RST -> RSTX: RST falls at 1.2 us and 4.6 us, rises at 4.1 us; TM -> TMX (the same way),
* TMXB (the other way): TM rises at 2.6 us, falls at 3.6 us
compose tin values 1.1u 4.0u 4.5u 2.5u 3.5u
compose tup values 0 1 0 1 0
let rsd = 0
let tmd = 0
let j = 0
while j < 5
  let t0 = tin[j]
  if tup[j] eq 1
    set e1 = rise
    set e2 = fall
  else
    set e1 = fall
    set e2 = rise
  end
  let ti = -1
  let tq = -1
  let tqb = -1
  if j lt 3
    meas tran ti when v(rst)=$&vhd $e1=1 td=$&t0
    meas tran tq when v(rstx)=$&vh $e1=1 td=$&t0
    let tqb = tq
  else
    meas tran ti when v(tm)=$&vhd $e1=1 td=$&t0
    meas tran tq when v(tmx)=$&vh $e1=1 td=$&t0
    meas tran tqb when v(tmxb)=$&vh $e2=1 td=$&t0
  end
  if (ti lt t0) or (tq lt ti) or (tqb lt ti) or (tq gt ti + 100n) or (tqb gt ti + 100n)
    echo "error: io_tran: RST, TM or their outputs did not switch near $&t0 s"
    let ok = 0
  else
    let dt = tq - ti
    if tqb - ti gt dt
      let dt = tqb - ti
    end
    if j lt 3
      if dt gt rsd
        let rsd = dt
      end
    else
      if dt gt tmd
        let tmd = dt
      end
    end
  end
  let j = j + 1
end
* D -> BS: every crossing of VDDL/2 by D after 1 us
let dhi = v(d) gt vh
let nd = length(dhi)
let dch = abs(dhi[1,nd-1] - dhi[0,nd-2])*(time[1,nd-1] gt 1u)
let nbs = mean(dch)*(nd - 1)
let bsd = 0
let j = 1
while j le nbs
  let td0 = -1
  let tb0 = -1
  meas tran td0 when v(d)=$&vh cross=$&j td=1u
  let tdd = td0 + 2n
  meas tran dnew find v(d) at=$&tdd
  if dnew gt vh
    set e1 = rise
  else
    set e1 = fall
  end
  meas tran tb0 when v(bs)=$&vhd $e1=1 td=$&td0
  if (td0 lt 1u) or (tb0 lt td0) or (tb0 gt td0 + 100n)
    echo "error: io_tran: BS did not follow D's edge $&j within 100 ns"
    let ok = 0
  else
    if tb0 - td0 gt bsd
      let bsd = tb0 - td0
    end
  end
  let j = j + 1
end
* levels at 45 points
let errs = 0
let j = 0
while j < 45
  let ts = 550n + j*100n
  let ti = ts - 30n
  meas tran xclk find v(clk) at=$&ti
  meas tran xck find v(ck) at=$&ts
  meas tran xtm find v(tm) at=$&ti
  meas tran xtmx find v(tmx) at=$&ts
  meas tran xtmxb find v(tmxb) at=$&ts
  meas tran xrst find v(rst) at=$&ti
  meas tran xrstx find v(rstx) at=$&ts
  meas tran xd find v(d) at=$&ti
  meas tran xbs find v(bs) at=$&ts
  meas tran xvl find v(vddl) at=$&ts
  let vhi = 0.8*xvl
  let vlo = 0.2*xvl
  let dhi = 0.8*vddd_v
  let dlo = 0.2*vddd_v
  if xclk gt vhd
    if xck lt vhi
      let errs = errs + 1
    end
  else
    if xck gt vlo
      let errs = errs + 1
    end
  end
  if xtm gt vhd
    if (xtmx lt vhi) or (xtmxb gt vlo)
      let errs = errs + 1
    end
  else
    if (xtmx gt vlo) or (xtmxb lt vhi)
      let errs = errs + 1
    end
  end
  if xrst gt vhd
    if xrstx lt vhi
      let errs = errs + 1
    end
  else
    if xrstx gt vlo
      let errs = errs + 1
    end
  end
  if xd gt 0.5*xvl
    if xbs lt dhi
      let errs = errs + 1
    end
  else
    if xbs gt dlo
      let errs = errs + 1
    end
  end
  let j = j + 1
end
meas tran ividle avg i(VDD) from=100n to=500n
meas tran ivdd avg i(VDD) from=1.5u to=2.5u
if ok eq 1
  let ck_delay_ns = 1e9*ckd
  let rst_delay_ns = 1e9*rsd
  let tm_delay_ns = 1e9*tmd
  let errors = errs
  let i_vdd_idle_ua = -1e6*ividle
  let i_vdd_ua = -1e6*ivdd
  echo "vddl_ripple_mv = $&vddl_ripple_mv"
  echo "ck_delay_ns = $&ck_delay_ns"
  echo "rst_delay_ns = $&rst_delay_ns"
  echo "tm_delay_ns = $&tm_delay_ns"
  if nbs eq 0
    echo "error: io_tran: D never changed, so no BS delay"
  else
    let bs_delay_ns = 1e9*bsd
    echo "bs_delay_ns = $&bs_delay_ns"
  end
  echo "errors = $&errors"
  echo "i_vdd_idle_ua = $&i_vdd_idle_ua"
  echo "i_vdd_ua = $&i_vdd_ua"
end
.endc
.end
