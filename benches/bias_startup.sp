* bias_startup: erita_bias start-up after a 1 us supply ramp, loaded by both OTAs
* VDD ramps 0 -> vdd in 1 us through 1 ohm; VREF = 1.2 V behind 1 kohm. The bias
* lines load the gates of OTA1 and OTA2 (erita_ota, mult = ota_mult1, ota_mult2),
* each as a follower at VCM. I is the core's current, from the voltage across
* the core resistor (VDD - nrs) over R, R measured on a replica rppd at the same
* corner, temperature and potentials.
* final: the operating point from a separate DC run (op), checked against the
* design value of the constant-gm loop, I = 2/(beta R^2) (1 - 1/sqrt(K))^2, with
* beta = mu Cox W/L of the core's unit PMOS extracted on two replicas at
* bias_icore and bias_icore/K (the current densities of the unit and K devices).
* err_pct = 100 |I(21 us) - I_final| / I_final. A DC point more than 25 % from
* the design value (a bias stuck off, a broken loop) prints an "error:" line and
* no err_pct.
* Also prints i_final_ua, i_design_ua, vcm_v (at 21 us), the supply currents of
* the bias, OTA1 and OTA2 at 21 us, and the start-up device's Vgs once running.
Vdds vsrc 0 dc {vdd} pwl(0 0 1u {vdd})
Rs vsrc vdd 1
Vmb vdd vddb 0
Vm1 vdd vdd1 0
Vm2 vdd vdd2 0
Vrefs vrefs 0 1.2
Rref vrefs vref 1k
Xb vddb 0 vref vbp vbpc vbnc vbn vcm erita_bias
Xo1 vdd1 0 vcm o1 o1 vbp vbpc vbnc vbn erita_ota mult={ota_mult1}
Xo2 vdd2 0 vcm o2 o2 vbp vbpc vbnc vbn erita_ota mult={ota_mult2}
* replica of the core resistor, at the core's potentials (VDD and VDD - 0.2 V)
Vra nra 0 {vdd}
Vrb nrb 0 {vdd-0.2}
XRrep nra nrb 0 rppd w={bias_wr} l={bias_lr} b=0
* replicas of the core's unit PMOS (bulk at source), diode-connected at two currents
Vpa npa 0 {vdd}
XMra nga nga npa npa sg13_hv_pmos w={bias_wp} l={bias_lp} ng=1
Ira nga 0 {bias_icore}
XMrb ngb ngb npa npa sg13_hv_pmos w={bias_wp} l={bias_lp} ng=1
Irb ngb 0 {bias_icore/bias_k}
.save v(vddb) v(xb.nrs) v(vcm) i(vmb) i(vm1) i(vm2) v(xb.nst) v(xb.nbn) i(vrb) v(nga) v(ngb)
.control
op
let r_ohm = 0.2/abs(i(vrb))
let i_op = (v(vddb) - v(xb.nrs))/r_ohm
let dvsg = v(ngb) - v(nga)
let ia = @ira[dc]
let ib = @irb[dc]
let beta = 2*(sqrt(ia) - sqrt(ib))^2/dvsg^2
let kk = ia/ib
let i_des = 2/(beta*r_ohm^2)*(1 - 1/sqrt(kk))^2
let dev = abs(i_op - i_des)/i_des
let i_final_ua = i_op*1e6
let i_design_ua = i_des*1e6
let r_kohm = r_ohm/1e3
print r_kohm i_design_ua i_final_ua
* the transient starts from VDD = 0 and follows the ramp
alter @vdds[dc] = 0
tran 10n 21.2u
meas tran vdd21 find v(vddb) at=21u
meas tran vr21 find v(xb.nrs) at=21u
meas tran vcm_v find v(vcm) at=21u
meas tran ib21 find i(vmb) at=21u
meas tran io1 find i(vm1) at=21u
meas tran io2 find i(vm2) at=21u
meas tran vgs_st find v(xb.nst) at=21u
meas tran vnbn find v(xb.nbn) at=21u
let i21 = (vdd21 - vr21)/op1.r_ohm
let err_pct = 100*abs(i21 - op1.i_op)/op1.i_op
let i_final_ua = op1.i_final_ua
let ibias_ua = ib21*1e6
let iota1_ua = io1*1e6
let iota2_ua = io2*1e6
let startup_vgs_v = vgs_st - vnbn
print i_final_ua vcm_v ibias_ua iota1_ua iota2_ua startup_vgs_v
if op1.dev > 0.25
  echo "error: bias_startup: the DC point is more than 25 % from the constant-gm design value"
else
  print err_pct
end
.endc
.end
