* ota1_settle: OTA1 slewing and settling in the first integrator's transfer phase (DR-10)
* OTA1 (erita_ota, mult = ota_mult1) biased by erita_bias, VREF 1.2 V behind 1 kohm;
* INP = VCM from the bias block's divider. Network as in the modulator's transfer phase
* (architecture: block diagram, Timing), kit devices:
*   C_int1 3.2 pF from V1 to X1 (top plate on X1, as in erita_top);
*   X1: C_ref 0.96 pF (DAC1), PTAT cell's VN 0.2 pF, switches and wire 0.1 pF;
*   V1: C_s2 0.5 pF to OTA2's virtual ground (0.4 V) and 50 fF of switches and wire.
* Start: a reset path across C_int1 (an ideal switch, 1 kohm on, with 0.6 V in series) puts
* the operating point at X1 = VCM, V1 = VCM + 0.6 V ~ 1.0 V; it opens at 5 ns, with no
* current through it, so C_int1 keeps that charge (no charge injection: the bench judges the
* OTA, not the reset switch).
* Step 1 (DAC1 fires, V1 rises by Q_ref/C_int1 ~ 0.48 V): the source Vdac stands for the
* DAC1 branch as X1 sees it. It is not a block of this bench but the next block's drive,
* so a source may stand there: DAC1's top plate falls from VREF to VSS at its rate-limited
* 40 mV/ns (1.2 V in 30 ns, DR-3), and its bottom plate, precharged to VSS, joins X1 at
* VCM, which takes the same charge from X1 as a further 0.4 V fall of the far plate.
* So the far plate starts at VREF + VCM = 1.6 V and falls to 0 at 40 mV/ns (40 ns):
* Q_ref = C_ref (VREF + VCM) = 1.54 pC.
* Step 2 (opposite sign, V1 falls ~0.36 V): the far plate rises 0 -> 1.2 V in 30 ns, a
* charge of C_ref VREF = 1.15 pC back out of X1. The real circuit only ramps V1 down with
* the cell's current and C_s2's sampling (~0.5 pC); this step is larger, and it makes the
* OTA slew the other way (output sinking).
* Figures, for each step k (1, 2; the second step's names carry a 2):
*   t_settle_ns: from the start of the plate edge to the last time |V1 - V1_final| exceeds
*     1e-4 |step|, V1_final the mean of V1 over the last 20 ns of a 600 ns window. Never
*     settled (error still above the band in the window's last 80 ns, or V1 drifting by
*     more than half the band in them, or a step more than 5 % from C_ref dV / C_int1, as
*     when the output clips): t_settle_ns = 1e6 and an ERROR.
*   A run that did not start from its operating point also gives 1e6.
*   x1_dev_mv: largest |X1 - X1(start)| in the window; v1_step_v: V1_final - V1(start).
* Also the OTA's supply current before the step (idd_ota_ua) and V1, X1 at the start.
* Tolerances: 1e-4 of 0.48 V is 48 uV, below what reltol = 1e-4 resolves on a 1.5 V node,
* so this deck runs at reltol = 1e-6 with a 0.2 ns step limit.
.option reltol=1e-6
Vdd vdd 0 {vdd}
Vrefs vrefs 0 1.2
Rref vrefs vref 1k
Xb vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
Vmo vdd vddo 0
Xa vddo 0 vcm x1 v1 vbp vbpc vbnc vbn erita_ota mult={ota_mult1}
* C_int1 3.2 pF
XCi x1 v1 cap_cmim w=40u l=53.3u
* C_ref 0.96 pF, far plate driven as DAC1 (see above)
XCr x1 dtop cap_cmim w=20u l=32u
Vdac dtop 0 PWL(0 1.6 20n 1.6 60n 0 650n 0 680n 1.2)
XCvn x1 0 cparasitic c=0.2p
XCpx x1 0 cparasitic c=0.1p
* V1's next stage: C_s2 into OTA2's virtual ground at VCM
XCs v1 x2 cap_cmim w=16u l=20.83u
Vx2 x2 0 0.4
XCpv v1 0 cparasitic c=50f
* reset path across C_int1, opened at 5 ns
Srst v1 vq nrst 0 swrst
Vq vq x1 dc 0.6
Vrst nrst 0 PWL(0 1 5n 1 6n 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
.save v(v1) v(x1) i(vmo) v(dtop) v(vcm)
.tran 0.1n 1250n 0 0.2n
.control
run
let nt = length(time)
let iv = vector(nt)
let vv1 = v(v1)
let vx1 = v(x1)
let vvcm = v(vcm)
let iddv = i(vmo)
* ---- operating point just before the first edge (last sample at or before 20 ns)
let i0 = vecmax((time le 20n)*iv)
let idd_ota_ua = iddv[i0]*1e6
let v1_start_v = vv1[i0]
let x1_start_v = vx1[i0]
let vcm_v = vvcm[i0]
print idd_ota_ua v1_start_v x1_start_v vcm_v
* a failed operating point silently becomes a transient one: check the start
let badstart = 0
if (abs(v1_start_v - vcm_v - 0.6) > 0.02) | (abs(x1_start_v - vcm_v) > 0.02)
  echo "ERROR: the run did not start from the intended point (V1 = VCM + 0.6 V, X1 = VCM)"
  let badstart = 1
end
* ---- the two steps: edge start ta, window end tb
let tas = vector(2)
let tbs = vector(2)
let tas[0] = 20n
let tbs[0] = 620n
let tas[1] = 650n
let tbs[1] = 1250n
* design steps C_ref dV_plate / C_int1: 0.96 pF 1.6 V / 3.2 pF and 0.96 pF (-1.2 V) / 3.2 pF
let sds = vector(2)
let sds[0] = 0.48
let sds[1] = -0.36
let ts_res = vector(2)
let x1_res = vector(2)
let st_res = vector(2)
let k = 0
while k < 2
  let ta = tas[k]
  let tb = tbs[k]
  let ia = vecmax((time le ta)*iv)
  let v1s = vv1[ia]
  let x1s = vx1[ia]
  let inw = (time ge ta)*(time le tb)
* V1_final: mean of the window's last 20 ns; v1q: mean of 80..60 ns before its end
  let mf = (time ge tb - 20n)*(time le tb)
  let mq = (time ge tb - 80n)*(time le tb - 60n)
  let v1f = mean(vv1*mf)/mean(mf)
  let v1q = mean(vv1*mq)/mean(mq)
  let step = v1f - v1s
  let tol = 1e-4*abs(step)
* last sample outside the band, then the crossing interpolated to the next sample
  let err = abs(vv1 - v1f)
  let ilast = vecmax((err gt tol)*inw*iv)
  let tl = time[ilast]
  if ilast < nt - 1
    let e0 = err[ilast]
    let e1 = err[ilast+1]
    let tl = time[ilast] + (time[ilast+1] - time[ilast])*(e0 - tol)/(e0 - e1)
  end
  let ts = (tl - ta)*1e9
  let unsettled = 0
  let sd = sds[k]
  let kk = k + 1
  if abs(step - sd) > 0.05*abs(sd)
    echo "ERROR: step $&kk: V1 moved by $&step V, not the $&sd V that the charge gives (clipped, or charge lost)"
    let unsettled = 1
  end
  if tl > tb - 80n
    echo "ERROR: step $&kk: V1 is still outside 1e-4 of its step in the window's last 80 ns"
    let unsettled = 1
  end
  if abs(v1f - v1q) > tol/2
    echo "ERROR: step $&kk: V1 drifts in the window's last 80 ns, it has not settled"
    let unsettled = 1
  end
  if unsettled | badstart
    let ts = 1e6
  end
  let ts_res[k] = ts
  let x1_res[k] = 1e3*vecmax(abs(vx1 - x1s)*inw)
  let st_res[k] = step
  let k = k + 1
end
let t_settle_ns = ts_res[0]
let x1_dev_mv = x1_res[0]
let v1_step_v = st_res[0]
let t_settle2_ns = ts_res[1]
let x1_dev2_mv = x1_res[1]
let v1_step2_v = st_res[1]
print t_settle_ns x1_dev_mv v1_step_v
print t_settle2_ns x1_dev2_mv v1_step2_v
.endc
.end
