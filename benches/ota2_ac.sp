* ota2_ac: OTA2 in the second integrator's transfer-phase network, loop gain at INN
* OTA2 (erita_ota, mult = ota_mult2) biased by erita_bias; VREF 1.2 V behind 1 kohm,
* so INP = VCM comes from the bias block's divider. Feedback network and loads as
* in the modulator during the transfer phase (architecture; DR-10), kit devices:
*   C_int2 2.0 pF V2 -> X2; X2: C_s2 0.5 pF, C_dac2 0.47 pF, C_h 0.12 pF (all to AC
*   ground during the transfer) and 0.1 pF of parasitics; V2: the comparator's
*   input (20 fF) and 50 fF of wire and reset switch.
* DC: a 1 Tohm path with 0.8 V in series across C_int2 stands for the charge that
* C_int2 holds: X2 settles at VCM, V2 at VCM + 0.8 V (the comparator's threshold,
* VREF), DC only.
* AC: the loop is broken at INN by series voltage and shunt current injection
* (Middlebrook), which keeps X2 loaded by the OTA's own input:
*   Tv = -v(x2)/v(inn) (voltage run), Ti = i_x2/i_inn (current run),
*   T = (Tv Ti - 1)/(Tv + Ti + 2).
* Prints gain_db (OTA open-loop DC gain, v(V2)/v(INN) at 1 Hz), ugf_mhz and pm_deg
* (unity crossing of T and its phase margin). No single unity crossing: ugf_mhz = 0.
* Also the OTA's supply current at the operating point (idd_ota_ua).
Vdd vdd 0 {vdd}
Vrefs vrefs 0 1.2
Rref vrefs vref 1k
Xb vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
Vmo vdd vddo 0
Xa vddo 0 vcm inn v2 vbp vbpc vbnc vbn erita_ota mult={ota_mult2}
* C_int2 2.0 pF
XCi v2 x2 cap_cmim w=36.51u l=36.51u
* X2's other loads: C_s2, C_dac2, C_h (cmim) and parasitics
XCs2 0 x2 cap_cmim w=18.26u l=18.26u
XCd2 0 x2 cap_cmim w=17.70u l=17.70u
XCh 0 x2 cap_cmim w=8.94u l=8.94u
XCpx x2 0 cparasitic c=0.1p
* V2's next stage: comparator input and wire
XCcmp v2 0 cparasitic c=20f
XCpv v2 0 cparasitic c=50f
* DC only: C_int2's held charge
Rdc v2 vq 1e12
Vq vq x2 dc 0.8
* loop break at INN
Vinj inn x2 dc 0 ac 0
Iinj 0 inn dc 0 ac 0
.control
op
let v2_dc_v = v(v2)
let x2_dc_v = v(x2)
let idd_ota_ua = i(vmo)*1e6
print v2_dc_v x2_dc_v idd_ota_ua
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 50 1 10g
let tv = -v(x2)/v(inn)
let aol = db(v(v2)/v(inn))
meas ac gain_db find aol at=1
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 10g
let ti = i(vinj)/(1 - i(vinj))
setplot ac2
let tvv = ac1.tv
let gain_db = ac1.gain_db
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let n = length(tdb)
let k = 1
let ncross = 0
while k < n
  if (tdb[k-1] > 0) & (tdb[k] <= 0)
    let ncross = ncross + 1
  end
  if (tdb[k-1] <= 0) & (tdb[k] > 0)
    let ncross = ncross + 1
  end
  let k = k + 1
end
if ncross = 1
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let ugf_mhz = fu/1e6
  let pm_deg = 180 + phu
  print gain_db ugf_mhz pm_deg
else
  echo "ERROR: the loop gain crosses unity $&ncross times (one expected): no valid unity-gain frequency"
  let ugf_mhz = 0
  let pm_deg = 0
  print gain_db ugf_mhz pm_deg
end
.endc
.end
