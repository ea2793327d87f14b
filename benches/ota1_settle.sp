* ota1_settle: OTA1's settling of V1 in phase 2 of the whole modulator, after DAC1 fires (D = 1) and after a D = 0 clock (DR-10)
* The circuit is erita_top: real DAC1 and C_s2 (into OTA2's virtual ground), DAC2, DACB, switched
* by erita_ctrl on erita_io's VDDL, the PTAT cell on X1, the comparator. D comes from the loop: a
* pattern forced at the register's input would keep V1 in range at one corner only (one '1'
* lifts V1 by (1 - mu) 0.48 V, mu 0.32 at slow to 0.8 at fast), and a source standing for V2 at
* the comparator would be an ideal source between two blocks.
* Start as the modulator deck: supplies and VREF ramp in 1 us under RST (no DC point), CLK from
* 8 us, RST falls at 8.9 us. After RST the loop winds up (D = 0, then '1's while V1 climbs); the
* run goes clock by clock (at most nclk) and stops at its first turn, a D = 0 after a '1'. That
* '1' clock and that '0' clock are measured, each only with X1 and X2 within 10 mV of VCM 5 ns
* before P2E rises and 5 ns before it falls (both OTAs in range), V1's step within 5 % of
* 0.3008 (VREF + X1) on the '1' (C_ref / C_int1 of the two cmim) and under 2 % of it on the '0'.
* V1 ramps with the cell's current, so V1_final is the line through V1 over the 30 ns before P2E
* falls (5 ns before its VDDL/2 crossing); V1 must lie within half the band of it there.
* t_settle_d1_ns, t_settle_d0_ns: from P2E's rise until |V1 - V1_final| stays within the band,
* 1e-4 of the '1' clock's step (for both); t_settle_ns, the larger. x1_min_v, x1_max_v,
* x1_dev_mv: X1's extremes and largest distance from VCM over both clocks (DR-3). A failed check
* prints an "error:" line and no figure.
.include $ROOT/spice/erita_top.spice
.csparam tck0=8u tclk=500n trst=8.9u nclk=40

VDD  vdd 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 PWL(0 0 1u 1.2)
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm with 5 ns edges; TM = 0
VCLK clks 0 PULSE(0 {vddd} 8u 5n 5n 245n 500n)
RCLK clks clk 50
VRST rsts 0 PWL(0 0 1u {vddd} 8.9u {vddd} 8.905u 0)
RRST rsts rst 50
VTM tms 0 0
RTM tms tm 50
* the test pad, unused at TM = 0: 10 kohm to 0.45 V stands for the tester
VPAD tpads 0 PWL(0 0 1u 0.45)
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* KLU and a 1 ns step ceiling (2 ns and more can stop at a clock edge; the long modulator runs
* need 0.5 ns at -40 C, this run's few clocks at slow, -40 C complete with 1 ns)
.option klu
.save v(xdut.v1) v(xdut.x1) v(xdut.x2) v(xdut.vcm) v(vref) v(xdut.d) v(xdut.p2e) v(xdut.vddl)
.tran 1n 30u 0 1n

.control
* ---- run clock by clock until the loop's first turn (a D = 0 after a D = 1) ----------------
let kc = floor((trst - tck0)/tclk) + 1
let dprev = 0
let kturn = -1
let ts = tck0 + (kc + 1)*tclk + 100n
stop when time > $&ts
run
while kc lt nclk
  let nt = length(time)
  let iv = vector(nt)
  let tq = tck0 + kc*tclk + 370n
  let iq = vecmax((time le tq)*iv)
  let vdq = v(xdut.d)
  let vlq = v(xdut.vddl)
  let dk = vdq[iq] gt vlq[iq]/2
  echo "clock $&kc: D $&dk"
  if (dk eq 0) & (dprev eq 1)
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
  echo "error: ota1_settle: the loop did not turn (no D = 0 after a D = 1) within $&nclk clocks"
  let ok = 0
end
if ok gt 0
  let nt = length(time)
  let iv = vector(nt)
  let tt = time
  let vv1 = v(xdut.v1)
  let vx1 = v(xdut.x1)
  let vx2 = v(xdut.x2)
  let vcm = v(xdut.vcm)
  let vrf = v(vref)
  let vpe = v(xdut.p2e)
  let vdl = v(xdut.vddl)
  let tr_c = vector(2)
  let tf_c = vector(2)
  let ts_c = vector(2)
  let st_c = vector(2)
  let v1_c = vector(2)
  let band = 0
  * clock kturn - 1 (D = 1) first: its step sets the band
  let j = 0
  while j lt 2
    let kk = kturn - 1 + j
    let t0 = tck0 + kk*tclk
    let iq = vecmax((tt le t0 + 370n)*iv)
    let vh = vdl[iq]/2
    * P2E's rise in 200..300 ns and its fall after it
    let ir = vecmin(iv + nt*(1 - (vpe gt vh)*(tt ge t0 + 200n)*(tt le t0 + 300n)))
    let ifl = vecmin(iv + nt*(1 - (vpe lt vh)*(tt ge t0 + 350n)*(tt le t0 + 600n)))
    let edges = (ir lt nt)*(ifl lt nt)*(ir gt 0)*(ifl gt 0)
    if edges gt 0
      let edges = (vpe[ir-1] le vh)*(vpe[ifl-1] ge vh)
    end
    if edges eq 0
      echo "error: ota1_settle: no P2E edges in clock $&kk"
      let ok = 0
      break
    end
    let tr = tt[ir-1] + (tt[ir] - tt[ir-1])*(vh - vpe[ir-1])/(vpe[ir] - vpe[ir-1])
    let tf = tt[ifl-1] + (tt[ifl] - tt[ifl-1])*(vh - vpe[ifl-1])/(vpe[ifl] - vpe[ifl-1])
    let te = tf - 5n
    * V1_final: least-squares line over [te - 30 ns, te]
    let mf = (tt ge te - 30n)*(tt le te)
    let tm = mean(tt*mf)/mean(mf)
    let vm = mean(vv1*mf)/mean(mf)
    let sl = mean((tt - tm)*(vv1 - vm)*mf)/mean((tt - tm)*(tt - tm)*mf)
    let err = abs(vv1 - vm - sl*(tt - tm))
    let resid = vecmax(err*mf)
    * phase-1 line of V1, 100 to 30 ns before P2E's rise
    let mp = (tt ge tr - 100n)*(tt le tr - 30n)
    let tp = mean(tt*mp)/mean(mp)
    let vp = mean(vv1*mp)/mean(mp)
    let sp = mean((tt - tp)*(vv1 - vp)*mp)/mean((tt - tp)*(tt - tp)*mp)
    let step = vm + sl*(tr - tm) - vp - sp*(tr - tp)
    let ib = vecmax((tt le tr - 5n)*iv)
    let ie = vecmax((tt le te)*iv)
    let vx1b = vx1[ib]
    let vxref = 0.3008*(vrf[ib] + vx1[ie])
    if j eq 0
      let band = 1e-4*abs(step)
      if abs(step - vxref) gt 0.05*vxref
        echo "error: ota1_settle: V1's step on the D = 1 clock $&kk is $&step V, not the $&vxref V of DAC1's charge"
        let ok = 0
      end
    else
      if abs(step) gt 0.02*vxref
        echo "error: ota1_settle: V1 steps by $&step V on the D = 0 clock $&kk"
        let ok = 0
      end
    end
    let dx1 = abs(vx1[ib] - vcm[ib])
    if abs(vx1[ie] - vcm[ie]) gt dx1
      let dx1 = abs(vx1[ie] - vcm[ie])
    end
    let dx2 = abs(vx2[ib] - vcm[ib])
    if abs(vx2[ie] - vcm[ie]) gt dx2
      let dx2 = abs(vx2[ie] - vcm[ie])
    end
    if (dx1 gt 10m) | (dx2 gt 10m)
      echo "error: ota1_settle: clock $&kk: X1 or X2 more than 10 mV from VCM (|X1 - VCM| $&dx1 V, |X2 - VCM| $&dx2 V), an OTA is not in its range"
      let ok = 0
    end
    if resid gt band/2
      echo "error: ota1_settle: clock $&kk: V1 is still moving at the end of phase 2 (residual $&resid V)"
      let ok = 0
    end
    * last sample outside the band in phase 2, the crossing interpolated to the next sample
    let wp = (tt ge tr)*(tt le te)
    let il = vecmax((err gt band)*wp*iv)
    let tl = tr
    if il gt 0
      let tl = tt[il] + (tt[il+1] - tt[il])*(err[il] - band)/(err[il] - err[il+1])
    end
    let tr_c[j] = tr
    let tf_c[j] = tf
    let ts_c[j] = (tl - tr)*1e9
    let st_c[j] = step
    let v1_c[j] = vv1[ib]
    let j = j + 1
  end
end
if ok gt 0
  * X1 over both clocks, from 250 ns before the first P2E rise to 30 ns after the second's fall
  let mx = (tt ge tr_c[0] - 250n)*(tt le tf_c[1] + 30n)
  let x1_min_v = vecmin(vx1*mx + 10*(1 - mx))
  let x1_max_v = vecmax(vx1*mx - 10*(1 - mx))
  let x1_dev_mv = 1e3*vecmax(abs(vx1 - vcm)*mx)
  let t_settle_d1_ns = ts_c[0]
  let t_settle_d0_ns = ts_c[1]
  let t_settle_ns = vecmax(ts_c)
  let v1_step_v = st_c[0]
  let v1_d1_v = v1_c[0]
  let v1_d0_v = v1_c[1]
  let turn_clock = kturn
  print turn_clock v1_d1_v v1_d0_v v1_step_v
  print t_settle_d1_ns t_settle_d0_ns t_settle_ns
  print x1_min_v x1_max_v x1_dev_mv
end
.endc
.end
