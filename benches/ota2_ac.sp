* ota2_ac: OTA2's loop gain at INN in each switch state of the modulator
* The modulator's integrator core as erita_top has it (instance lines equal to its lines,
* tests/test_ota_states.py), kit devices and the project's cells: bias, the PTAT cell behind
* its TM = 0 T-switch, both integrators with their OTAs, the four erita_dac branches, the reset
* switches (off), the reset presets (spent), the comparator (CKC low: precharge) with its
* reference RC, the wire loads; VREF 1.2 V behind 1 kohm. Not drawn: XST1 and TPAD (off, behind XST2, itself off).
* Bench sources hold the logic levels at VDDL = 1.25 VDD - 1.6 V (io_tran's nominal rail):
* TM = 0, RST = 0, and per state the phases and the DAC switch gates by erita_ctrl's gate
* equations (below). Each state puts these plates on OTA2's nodes:
*   phase 1: X2: C_int2, OTA2's input, wire; V2: C_int2, the comparator, wire (all branches'
*     X sides at VSS).
*   phase 2, D = 0: on X2 C_s2 (its far plate on V1 through its IN-side rppd), DAC2 and DACB
*     (far plates to VSS through their rppd).
*   phase 2, D = 1: on X2 C_s2 and DACB; DAC2 idle.
*   phase 2, D = 1, TF1 closed (from CKD's fall to the end of phase 2): as above on X2; DAC1's
*     far plate also to VSS through its fast path (it loads OTA1, which holds C_s2's far end).
* Termination of C_s2's far end: V1 is OTA1's output, whose closed-loop impedance is neither
* zero nor open at OTA2's crossing. OTA1 therefore runs closed in its own network of that
* state (C_int1, the cell, DAC1 as the state has it): C_s2 sees V1 as the circuit has it.
* DC only: 1 TH in series with 1.0 V (0.8 V) across C_int1 (C_int2) stands for the charge it
* holds: X1, X2 at VCM, V1 = VCM + 1.0 V, V2 = VREF; it carries the cell's current and the
* switches' leakage, and is an open circuit from 1 Hz up.
* DC point: Newton from a start that every free node's .nodeset gives (ns_k, set by alterparam):
* for the first state the end of a 20 us power-up transient from zero (uic, sources ramped over
* 2 us, holds at 1 nH), for each next state the point of the one before. The solver's gmin and
* source steps alone can stall: under a large gmin the cell, the bias and the comparator's latch
* sit in states that vanish on the way (the drawn cell's zero-current state near 1.5e-8 S at
* slow, -40 C: design notes). The nodesets on the cell alone (use_ns = 0) stay for runs by hand.
* AC: the loop is broken at OTA2's INN by series voltage and shunt current injection
* (Middlebrook), so X2 stays loaded by OTA2's own input:
*   Tv = -v(x2)/v(inn), Ti = i_x2/i_inn, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Prints for each state S (p1, p2d0, p2d1, p2d1f) gain_S_db (v(V2)/v(INN) at 1 Hz), ugf_S_mhz and
* pm_S_deg (T's unity crossing, interpolated in log f, and its phase margin); then gain_db,
* ugf_mhz, pm_deg, each the lowest over the four states. A state whose operating point is off
* (X1 or X2 more than 20 mV from VCM, a DAC plate not where the state puts it, the cell's
* current outside 0.7-3 uA) or whose T is not above 20 dB and within 45 deg of 0 at 1 kHz, or
* does not cross unity exactly once from 1 Hz to 10 GHz, prints an "error:" line and no
* figure; then the lowest are not printed either. Also idd_ota_ua, OTA2's supply current.
.param vl={1.25*vdd - 1.6} s_p2=0 s_d=0 s_f=0
* sources: DC values; in the power-up transient each ramps from zero over 2 us
VDD  VDD 0 dc {vdd} pwl(0 0 2u {vdd})
VSS  VSS 0 0
VDDA VDDA 0 dc {vdd} pwl(0 0 2u {vdd})
VPT  VPT 0 dc {vdd} pwl(0 0 2u {vdd})
VREFS vrefs 0 dc 1.2 pwl(0 0 2u 1.2)
RREF vrefs VREF 1k
VDDL VDDL 0 dc {vl} pwl(0 0 2u {vl})
VTMX TMX 0 0
VTMXB TMXB 0 dc {vl} pwl(0 0 2u {vl})
VRSTX RSTX 0 0
VRSI RSI 0 0
VCKC CKC 0 0
* switch gates by erita_ctrl's equations (p1 = 1 - s_p2, d = s_d): S1 = p1, S2 = p2;
* BV1 = (P1E and S1) or DB, BX1 = P2E and D, TI1 = S1 and D, TV1 = (P2 and BX1) or DB (or CK and not S1),
* TF1 = P2 and D and not CKD (s_f: CKD has fallen);
* BV2 = (P1E and S1) or D, BX2 = P2E and DB, TI2 = S1 and DB, TV2 = S2 or D (or CK and not S1);
* DACB: BVB = P1E and S1, TVB = S2 or (CK and not S1) (CK low in phase 2 and P1 high)
VP1E P1E 0 dc {vl*(1 - s_p2)} pwl(0 0 2u {vl*(1 - s_p2)})
VBVB BVB 0 dc {vl*(1 - s_p2)} pwl(0 0 2u {vl*(1 - s_p2)})
VTVB TVB 0 dc {vl*s_p2} pwl(0 0 2u {vl*s_p2})
VP2E P2E 0 dc {vl*s_p2} pwl(0 0 2u {vl*s_p2})
VS1  S1  0 dc {vl*(1 - s_p2)} pwl(0 0 2u {vl*(1 - s_p2)})
VS1B S1B 0 dc {vl*s_p2} pwl(0 0 2u {vl*s_p2})
VS2  S2  0 dc {vl*s_p2} pwl(0 0 2u {vl*s_p2})
VS2B S2B 0 dc {vl*(1 - s_p2)} pwl(0 0 2u {vl*(1 - s_p2)})
VBV1 BV1 0 dc {vl*(1 - s_p2*s_d)} pwl(0 0 2u {vl*(1 - s_p2*s_d)})
VBX1 BX1 0 dc {vl*s_p2*s_d} pwl(0 0 2u {vl*s_p2*s_d})
VTI1 TI1 0 dc {vl*(1 - s_p2)*s_d} pwl(0 0 2u {vl*(1 - s_p2)*s_d})
VTIB1 TIB1 0 dc {vl*(1 - (1 - s_p2)*s_d)} pwl(0 0 2u {vl*(1 - (1 - s_p2)*s_d)})
VTV1 TV1 0 dc {vl*(1 - (1 - s_p2)*s_d)} pwl(0 0 2u {vl*(1 - (1 - s_p2)*s_d)})
VTF1 TF1 0 dc {vl*s_f} pwl(0 0 2u {vl*s_f})
VBV2 BV2 0 dc {vl*(1 - s_p2*(1 - s_d))} pwl(0 0 2u {vl*(1 - s_p2*(1 - s_d))})
VBX2 BX2 0 dc {vl*s_p2*(1 - s_d)} pwl(0 0 2u {vl*s_p2*(1 - s_d)})
VTI2 TI2 0 dc {vl*(1 - s_p2)*(1 - s_d)} pwl(0 0 2u {vl*(1 - s_p2)*(1 - s_d)})
VTIB2 TIB2 0 dc {vl*(1 - (1 - s_p2)*(1 - s_d))} pwl(0 0 2u {vl*(1 - (1 - s_p2)*(1 - s_d))})
VTV2 TV2 0 dc {vl*(1 - (1 - s_p2)*(1 - s_d))} pwl(0 0 2u {vl*(1 - (1 - s_p2)*(1 - s_d))})
* the reset presets, spent (pre = 0): BVP and TVP on, the rest off
VBVP BVP 0 dc {vl} pwl(0 0 2u {vl})
VBXP BXP 0 0
VTIP TIP 0 0
VTIBP TIBP 0 dc {vl} pwl(0 0 2u {vl})
VTVP TVP 0 dc {vl} pwl(0 0 2u {vl})
VTFP TFP 0 0

XBIAS VDD VSS VREF VBP VBPC VBNC VBN VCM erita_bias
* PTAT cell (own supply: its current is the state check), its T-switches at TM = 0
XPTAT VPT VNC VSS erita_ptat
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
XST2 MT   TMX  X1   VSS sg13_hv_nmos w=1.5u l=0.6u
XST3 MT   TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
* first integrator
XCI1  X1 V1 cap_cmim w=40u l=53.3u
XOTA1 VDD VSS VCM X1 V1 VBP VBPC VBNC VBN erita_ota mult={ota_mult1}
XDAC1 VDDL VSS VREF X1 BV1 BX1 TI1 TIB1 TV1 TF1 erita_dac cw=20u cl=32u ri=8 rv=92 rf=10
XRS1  X1 RSI V1 VSS sg13_hv_nmos w=1u l=0.6u
* second integrator: OTA2 on its own supply, INN at the injection point
XCI2  X2 V2 cap_cmim w=40u l=33.3u
XOTA2 VDDA VSS VCM INN V2 VBP VBPC VBNC VBN erita_ota mult={ota_mult2}
XCS2 VDDL VSS V1 X2 P1E P2E S2 S2B S1 VSS erita_dac cw=16u cl=20.83u ri=77 rv=40
XDAC2 VDDL VSS VREF X2 BV2 BX2 TI2 TIB2 TV2 VSS erita_dac cw=16u cl=19.58u ri=8 rv=80
XDACB VDDL VSS VREF X2 BVB P2E S1 S1B TVB VSS erita_dac cw=8u cl=10u ri=8 rv=300
XRS2  X2 RSI V2 VSS sg13_hv_nmos w=1u l=0.6u
* reset presets (spent)
XPRE1 VDDL VSS VREF X1 BVP BXP TIP TIBP TVP TFP erita_dac cw=40u cl=33.3u ri=8 rv=92 rf=92
XPRE2 VDDL VSS VREF X2 BVP BXP TIP TIBP TVP TFP erita_dac cw=20u cl=33.3u ri=8 rv=80 rf=80
* comparator (CKC low: precharge) and its reference RC
XRVC  VREF VREFC VSS rppd w=0.5u l=96u b=0
XCVC  VREFC VSS cap_cmim w=18u l=18.5u
XCMP  VDDL VSS V2 VREFC CKC RSTX Q QB erita_cmp
* wire loads
XW1 X1   VSS cparasitic c=20f
XW2 X2   VSS cparasitic c=15f
XW3 V1   VSS cparasitic c=20f
XW4 V2   VSS cparasitic c=15f
XW5 VNC  VSS cparasitic c=10f
* DC only: the integrating caps' held charge
LQ1 V1 q1 {lhold}
VQ1 q1 X1 dc 1.0 pwl(0 0 2u 1.0)
LQ2 V2 q2 {lhold}
VQ2 q2 X2 dc 0.8 pwl(0 0 2u 0.8)
* loop break at OTA2's INN
VINJ INN X2 dc 0 ac 0
IINJ 0 INN dc 0 ac 0
* DC start: lhold, use_ns, ns_k and their nodesets, and the power-up transient that sets them
.include $ROOT/benches/ota_dc_start.inc
.control
* states: phase 1; phase 2 with D = 0; phase 2 with D = 1 before and after TF1 closes
* DAC1's fast VSS path (CKD's fall, some 65 ns into phase 2)
set nok = 0
set lo_gain = 1e9
set lo_ugf = 1e9
set lo_pm = 1e9
foreach k 1 2 3 4
  if $k = 1
    set sn = p1
    set xp2 = 0
    set xd = 0
    set xf = 0
  end
  if $k = 2
    set sn = p2d0
    set xp2 = 1
    set xd = 0
    set xf = 0
  end
  if $k = 3
    set sn = p2d1
    set xp2 = 1
    set xd = 1
    set xf = 0
  end
  if $k = 4
    set sn = p2d1f
    set xp2 = 1
    set xd = 1
    set xf = 1
  end
  alterparam s_p2 = $xp2
  alterparam s_d = $xd
  alterparam s_f = $xf
  reset
  op
  * ---- the state's operating point: both loops linear, each branch's plates where the
  * ---- state puts them (its switches conduct), the cell running
  let p2 = $xp2
  let d = $xd
  let bad = abs(v(x1) - v(vcm)) gt 0.02
  let bad = bad + (abs(v(x2) - v(vcm)) gt 0.02)
  let bad = bad + (abs(v(xdac1.bp) - p2*d*v(x1)) gt 0.01) + (abs(v(xdac1.tp)) gt 0.01)
  let bad = bad + (abs(v(xcs2.bp) - p2*v(x2)) gt 0.01) + (abs(v(xcs2.tp) - p2*v(v1)) gt 0.01)
  let bad = bad + (abs(v(xdac2.bp) - p2*(1 - d)*v(x2)) gt 0.01)
  let bad = bad + (abs(v(xdac2.tp) - (1 - p2)*(1 - d)*v(vref)) gt 0.01)
  let bad = bad + (abs(v(xdacb.bp) - p2*v(x2)) gt 0.01) + (abs(v(xdacb.tp) - (1 - p2)*v(vref)) gt 0.01)
  let bad = bad + (abs(i(vpt)) lt 0.7u) + (abs(i(vpt)) gt 3u)
  let opok = bad = 0
  set opok = "$&opok"
  * ---- this state's point is the next state's starting point
  set kn = 1
  foreach nd $nsn
    let nv = v($nd)
    alterparam ns_$kn = $&nv
    let kk = $kn + 1
    set kn = "$&kk"
  end
  if $k = 1
    let idd_ota_ua = -i(vdda)*1e6
    print idd_ota_ua
  end
  if $opok = 0
    let x1_v = v(x1)
    let x2_v = v(x2)
    let vcm_v = v(vcm)
    let i_cell_ua = -i(vpt)*1e6
    echo "state $sn: x1 $&x1_v V, x2 $&x2_v V, vcm $&vcm_v V, cell $&i_cell_ua uA"
  end
  * ---- the loop gain
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 50 1 10g
  let tv = -v(x2)/v(inn)
  let aol = v(v2)/v(inn)
  set pv = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 1 10g
  let ti = i(vinj)/(1 - i(vinj))
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let lf = log10(real(frequency))
  let n = length(tdb)
  let gain = db({$pv}.aol[0])
  let j = 1
  let ncross = 0
  let jc = 0
  while j < n
    if ((tdb[j-1] > 0) & (tdb[j] <= 0)) | ((tdb[j-1] <= 0) & (tdb[j] > 0))
      let ncross = ncross + 1
      let jc = j
    end
    let j = j + 1
  end
  set why = "none"
  let good = 1
  let jk = vecmax((lf le 3.0001)*vector(n))
  if (tdb[jk] < 20) | (abs(tph[jk]) > 45)
    set why = "the loop gain at 1 kHz is not a large negative feedback"
    let good = 0
  end
  if (good = 1) & (ncross <> 1)
    set why = "the loop gain crosses unity $&ncross times (one expected)"
    let good = 0
  end
  if $opok = 0
    set why = "the operating point is off"
    let good = 0
  end
  * ---- the state's figures, and the lowest of each so far
  if good = 1
    let a = tdb[jc-1]/(tdb[jc-1] - tdb[jc])
    let fu = 10^(lf[jc-1] + a*(lf[jc] - lf[jc-1]))/1e6
    let pm = 180 + tph[jc-1] + a*(tph[jc] - tph[jc-1])
    let gain_{$sn}_db = gain
    let ugf_{$sn}_mhz = fu
    let pm_{$sn}_deg = pm
    print gain_{$sn}_db ugf_{$sn}_mhz pm_{$sn}_deg
    if gain < $lo_gain
      set lo_gain = "$&gain"
    end
    if fu < $lo_ugf
      set lo_ugf = "$&fu"
    end
    if pm < $lo_pm
      set lo_pm = "$&pm"
    end
    let nk = $nok + 1
    set nok = "$&nk"
  else
    echo "error: state $sn: $why: no figures"
  end
end
if $nok = 4
  let gain_db = $lo_gain
  let ugf_mhz = $lo_ugf
  let pm_deg = $lo_pm
  print gain_db ugf_mhz pm_deg
else
  echo "error: a state gave no figures: no lowest gain_db, ugf_mhz, pm_deg"
end
.endc
.end
