* cmp_tran: erita_cmp on its neighbours in erita_top: decision time, offset found by a search, decisions over a pattern
* Neighbours as in erita_top: erita_io makes VDDL and CK from CLK (1.2 V CMOS through 50 ohm,
* 5 ns edges); erita_ctrl makes the strobe CKC and takes Q into its bit register, its DAC gate
* outputs loaded by the four erita_dac branches (IN on VREF, or on V1 for C_s2). INN = VREFC:
* VREF (1.2 V behind 1 kohm, the DACs' reference too) through the top's 50 kohm rppd and
* 0.5 pF cmim. INP = V2: OTA2 (erita_ota, erita_bias) with C_int2 and its reset switch, its
* X2 fed by a bench charge source: VQB + VQA behind 40 kohm into a 0.5 pF cmim (tau 20 ns;
* 4 mV at the source moves V2 by about -1 mV). The DAC branches' X sides go to 0.4 V bench
* nodes behind 1 kohm (X1, XT), so X2 carries only OTA2, C_int2 and the charge source.
* Start: DC point under RST with CLK low; RST falls at 100 ns; VQB takes V2 from VCM to about
* VREF from 120 to 170 ns; CLK rises at 500 ns + k 500 ns and CKC (the strobe) follows.
* Each strobe's input is set at 270 ns after its clock's rise, in the phase 2 before the
* strobe (as the DACs move V2 in the top): the deck stops there, reads the last decision,
* sets VQA (alter) and resumes; CKC rises 30-35 ns after CLK, so V2 has about 260 ns to settle.
* d = V2 - VREFC just before each strobe (CKC rising through 10 % of VDDL).
* Search: targets -B and +B (B = 16 mV) must decide 0 and 1; otherwise B grows 4x, to
* 256 mV at most, then an error and no offset. Bisection to 0.25 mV: offset_mv is the mean
* of the d that last decided 0 and the d that last decided 1 (offset_res_mv apart).
* Pattern after the search, in d: V2 = 0.5 V, trip + 2 mV, trip - 2 mV, V2 = 2.4 V,
* trip - 2 mV, trip + 2 mV, trip + 0.3 V, trip - 0.3 V; errors = wrong decisions (read at
* 200 ns into the clock). A 2 mV level more than 0.5 mV off is an error (V2 not settled).
* t_decide_ns: CKC rising at 50 % to Q crossing 50 %, worst over the pattern's strobes that
* toggle Q rightly; none such is an error. kick_inn_mv, kick_inp_mv: largest move of VREFC
* and V2 within 50 ns of a pattern strobe. vddl_v: VDDL at the first stop (770 ns).
VDD   vdd  0 {vdd}
VDDD  vddd 0 {vddd}
VREFS vrefs 0 1.2
RREF  vrefs vref 1k
VCLK  clks 0 PULSE(0 {vddd} 500n 5n 5n 245n 500n)
RCLK  clks clk 50
VRST  rsts 0 PWL(0 {vddd} 100n {vddd} 105n 0)
RRST  rsts rst 50
VTM   tms 0 0
RTM   tms tm 50
XIO   vdd 0 vddd vddl clk tm rst d ck tmx tmxb rstx bs erita_io
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN   bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP   bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XCTRL vddl 0 vbn ck rstx ckc q d db p1e p2e bv1 bx1 ti1 tib1 tv1 tf1 bv2 bx2 ti2 tib2 tv2
+ s1 s1b s2 s2b bvb tvb bvp bxp tip tibp tvp tfp rsi erita_ctrl
XBIAS vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
XOTA2 vdd 0 vcm x2 v2 vbp vbpc vbnc vbn erita_ota mult={ota_mult2}
XCI2  x2 v2 cap_cmim w=40u l=33.3u
XRS2  x2 rsi v2 0 sg13_hv_nmos w=1u l=0.6u
XW2   x2 0 cparasitic c=15f
XW4   v2 0 cparasitic c=15f
XW6   d  0 cparasitic c=10f
XW7   db 0 cparasitic c=10f
* the bench charge source into X2
VQB   chb 0 PWL(0 0 120n 0 170n -3.2)
VQA   cha chb dc 0
RQ    cha chq 40k
XCQ   x2 chq cap_cmim w=18u l=18.5u
* the comparator's reference RC and the comparator
XRVC  vref vrefc 0 rppd w=0.5u l=96u b=0
XCVC  vrefc 0 cap_cmim w=18u l=18.5u
XCMP  vddl 0 v2 vrefc ckc rstx q qb erita_cmp
* DAC branches of erita_top on the gate outputs; V1 (C_s2's IN) 1.2 V behind 1 kohm
VV1   v1s 0 1.2
RV1   v1s v1 1k
VX1   x1s 0 0.4
RX1   x1s x1 1k
VXT   xts 0 0.4
RXT   xts xt 1k
XDAC1 vddl 0 vref x1 bv1 bx1 ti1 tib1 tv1 tf1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
XCS2  vddl 0 v1 xt p1e p2e s2 s2b s1 0 erita_dac cw=16u cl=20.83u ri=77 rv=40
XDAC2 vddl 0 vref xt bv2 bx2 ti2 tib2 tv2 0 erita_dac cw=16u cl=19.58u ri=8 rv=80
XDACB vddl 0 vref xt bvb p2e s1 s1b tvb 0 erita_dac cw=8u cl=10u ri=8 rv=300
XPRE1 vddl 0 vref x1 bvp bxp tip tibp tvp tfp erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
XPRE2 vddl 0 vref xt bvp bxp tip tibp tvp tfp erita_dac cw=20u cl=33.3u ri=8 rv=80 rf=80
* KLU and a 0.5 ns step ceiling (with 1 ns ngspice stopped on "timestep too small" at fast, node vref)
.option klu
.save v(vddl) v(ckc) v(q) v(v2) v(vrefc)
.control
* strobe k: CLK rises at tc0 + k tclk; the input of strobe k+1 is set at ts after that
let tc0 = 500n
let tclk = 500n
let ts = 270n
let nmax = 40
let k = 0
while k < nmax
  let tstop = tc0 + k*tclk + ts
  stop when time = $&tstop
  let k = k + 1
end
* d ~ a + vqa/kq; a and kq are taken from the strobes near the trip point
let kq = -4
let a = 0
let bmv = 16
let tgt = -bmv*1e-3
let vqa = kq*(tgt - a)
alter vqa dc = $&vqa
let tend = tc0 + nmax*tclk
tran 0.5n $&tend 0 0.5n
let vddl_v = v(vddl)[length(time)-1]
let vh = 0.5*vddl_v
let v10 = 0.1*vddl_v
echo "vddl_v = $&vddl_v"
* phase 0, 1: bracket low, high; 2: bisection; 3: pattern; 4: done
let phase = 0
let ok = 1
let qprev = 0
let lo = 0
let hi = 0
let lod = 0
let hid = 0
let d0 = 0
let qlow = 0
let vqa0 = 0
* pattern: target d (pabs = 1: from VREF; 0: from the trip point) and the expected decision
* (compose would read "0.002 -0.002" as one difference)
let ptgt = vector(8)
let ptgt[0] = -0.7
let ptgt[1] = 2m
let ptgt[2] = -2m
let ptgt[3] = 1.2
let ptgt[4] = -2m
let ptgt[5] = 2m
let ptgt[6] = 0.3
let ptgt[7] = -0.3
compose pabs values 1 0 0 1 0 0 0 0
compose pexp values 0 1 0 1 0 1 1 0
let np = 0
let errs = 0
let tdmax = 0
let ntimed = 0
let kinn = 0
let kinp = 0
let trip = 0
let k = 0
while phase < 4
  let tc = tc0 + k*tclk
  let tca = tc - 20n
* a failed meas keeps the value it had: -1 marks a strobe that did not come
  let tk10 = -1
  let tk50 = -1
  meas tran tk10 when v(ckc)=$&v10 rise=1 td=$&tca
  meas tran tk50 when v(ckc)=$&vh rise=1 td=$&tca
  if (tk10 lt tca) or (tk50 lt tca)
    echo "error: cmp_tran: no strobe (CKC rising) in clock $&k"
    let ok = 0
    let phase = 4
  else
    meas tran v2k find v(v2) at=$&tk10
    meas tran vck find v(vrefc) at=$&tk10
    let dk = v2k - vck
    let tq = tc + 200n
    meas tran qk find v(q) at=$&tq
    let qd = qk gt vh
    echo "strobe $&k phase $&phase: d $&dk V, decision $&qd"
    if phase eq 0
      let d0 = dk
      let qlow = qd
      let vqa0 = vqa
      let a = dk - vqa/kq
      let phase = 1
      let tgt = bmv*1e-3
    else
      if phase eq 1
        if abs(dk - d0) lt 0.5*bmv*1e-3
          echo "error: cmp_tran: V2 did not follow the charge source (d $&d0 V, then $&dk V)"
          let ok = 0
          let phase = 4
        else
          let kq = (vqa - vqa0)/(dk - d0)
          let a = dk - vqa/kq
          if (qd eq 1) and (qlow eq 0)
            let phase = 2
            let lo = -bmv*1e-3
            let hi = bmv*1e-3
            let lod = d0
            let hid = dk
            let tgt = 0
          else
            if bmv ge 256
              echo "error: cmp_tran: the search does not bracket the trip point within +-256 mV (decision $&qlow at -B, $&qd at +B)"
              let ok = 0
              let phase = 4
            else
              let bmv = 4*bmv
              let phase = 0
              let tgt = -bmv*1e-3
            end
          end
        end
      else
        if phase eq 2
          let a = dk - vqa/kq
          if qd eq 1
            let hi = tgt
            let hid = dk
          else
            let lo = tgt
            let lod = dk
          end
          let tgt = 0.5*(lo + hi)
          if hi - lo le 0.25e-3
            let phase = 3
            let trip = 0.5*(lod + hid)
          end
        else
* phase 3: pattern strobe pn
          let pn = np - 1
          let ex = pexp[pn]
          if qd ne ex
            let errs = errs + 1
          end
          if pabs[pn] eq 0
            if abs(ptgt[pn]) lt 0.01
              if abs(dk - trip - ptgt[pn]) gt 0.5e-3
                echo "error: cmp_tran: pattern strobe $&pn: d $&dk V is not within 0.5 mV of its level (V2 not settled)"
                let ok = 0
              end
            end
          end
          if (qd eq ex) and (qd ne qprev)
            let tqk = -1
            meas tran tqk when v(q)=$&vh cross=1 td=$&tk50
            if (tqk lt tk50) or (tqk gt tq)
              echo "error: cmp_tran: pattern strobe $&pn: Q did not cross between the strobe and its reading"
              let ok = 0
            else
              if tqk - tk50 gt tdmax
                let tdmax = tqk - tk50
              end
              let ntimed = ntimed + 1
            end
          end
          let tkb = tk10 + 50n
          meas tran vcmx max v(vrefc) from=$&tk10 to=$&tkb
          meas tran vcmn min v(vrefc) from=$&tk10 to=$&tkb
          meas tran v2mx max v(v2) from=$&tk10 to=$&tkb
          meas tran v2mn min v(v2) from=$&tk10 to=$&tkb
          let kk = abs(vcmx - vck)
          if abs(vcmn - vck) gt kk
            let kk = abs(vcmn - vck)
          end
          if kk gt kinn
            let kinn = kk
          end
          let kk = abs(v2mx - v2k)
          if abs(v2mn - v2k) gt kk
            let kk = abs(v2mn - v2k)
          end
          if kk gt kinp
            let kinp = kk
          end
        end
      end
    end
    let qprev = qd
    if phase eq 3
      if np ge 8
        let phase = 4
      else
        let tgt = ptgt[np]
        if pabs[np] eq 0
          let tgt = trip + ptgt[np]
        end
        let np = np + 1
      end
    end
    if phase lt 4
      let k = k + 1
      if k ge nmax
        echo "error: cmp_tran: $&nmax strobes were not enough for the search and the pattern"
        let ok = 0
        let phase = 4
      else
        let vqa = kq*(tgt - a)
        alter vqa dc = $&vqa
        resume
      end
    end
  end
end
if ok eq 1
  let offset_res_mv = 1e3*(hid - lod)
  if offset_res_mv le 0
    echo "error: cmp_tran: the search's last 1 came at a lower input than its last 0 (not monotonic)"
  else
    let offset_mv = 1e3*trip
    echo "offset_mv = $&offset_mv"
    echo "offset_res_mv = $&offset_res_mv"
  end
  let errors = errs
  echo "errors = $&errors"
  if ntimed eq 0
    echo "error: cmp_tran: no pattern strobe toggled Q rightly, so no decision time"
  else
    let t_decide_ns = 1e9*tdmax
    echo "t_decide_ns = $&t_decide_ns"
  end
  let kick_inn_mv = 1e3*kinn
  let kick_inp_mv = 1e3*kinp
  echo "kick_inn_mv = $&kick_inn_mv"
  echo "kick_inp_mv = $&kick_inp_mv"
end
.endc
.end
