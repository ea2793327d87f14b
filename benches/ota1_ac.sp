* ota1_ac: OTA1 in the first integrator's transfer-phase network, loop gain at INN
* OTA1 (erita_ota, mult = ota_mult1) biased by erita_bias; VREF 1.2 V behind 1 kohm,
* so INP = VCM comes from the bias block's divider. Feedback network and loads as
* in the modulator during the transfer phase (architecture; DR-10), kit devices:
*   C_int1 3.2 pF V1 -> X1; X1: C_ref 0.96 pF (DAC1 bottom plate, top plate at VSS),
*   PTAT cell's VN 0.2 pF, switches and wire 0.1 pF; V1: C_s2 0.5 pF to OTA2's
*   virtual ground (AC ground) and 50 fF of switches and wire.
* DC: a 1 Tohm path with 1.0 V in series across C_int1 stands for the charge that
* C_int1 holds: X1 settles at VCM, V1 at VCM + 1.0 V (mid-window), DC only.
* AC: the loop is broken at INN by series voltage and shunt current injection
* (Middlebrook), which keeps X1 loaded by the OTA's own input:
*   Tv = -v(x1)/v(inn) (voltage run), Ti = i_x1/i_inn (current run),
*   T = (Tv Ti - 1)/(Tv + Ti + 2).
* Prints gain_db (OTA open-loop DC gain, v(V1)/v(INN) at 1 Hz), ugf_mhz and pm_deg
* (unity crossing of T and its phase margin). No single unity crossing: ugf_mhz = 0.
* Also the OTA's supply current at the operating point (idd_ota_ua).
Vdd vdd 0 {vdd}
Vrefs vrefs 0 1.2
Rref vrefs vref 1k
Xb vdd 0 vref vbp vbpc vbnc vbn vcm erita_bias
Vmo vdd vddo 0
Xa vddo 0 vcm inn v1 vbp vbpc vbnc vbn erita_ota mult={ota_mult1}
* C_int1 3.2 pF
XCi v1 x1 cap_cmim w=46.19u l=46.19u
* X1's other loads
XCr 0 x1 cap_cmim w=25.3u l=25.3u
XCvn x1 0 cparasitic c=0.2p
XCpx x1 0 cparasitic c=0.1p
* V1's next stage
XCs v1 0 cap_cmim w=18.26u l=18.26u
XCpv v1 0 cparasitic c=50f
* DC only: C_int1's held charge
Rdc v1 vq 1e12
Vq vq x1 dc 1.0
* loop break at INN
Vinj inn x1 dc 0 ac 0
Iinj 0 inn dc 0 ac 0
.control
op
let v1_dc_v = v(v1)
let x1_dc_v = v(x1)
let idd_ota_ua = i(vmo)*1e6
print v1_dc_v x1_dc_v idd_ota_ua
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 50 1 10g
let tv = -v(x1)/v(inn)
let aol = db(v(v1)/v(inn))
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
