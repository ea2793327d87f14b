ptat_startup: erita_ptat current 20 us after a 1 us supply ramp, against its intended value
* VP ramps 0 -> vdd in 1 us through ~10 ohm (kit rppd); VN is held at 0.45 V; the cell's current
* is taken at VN. final is not the end of this transient: it is the DC operating point at vdd
* (a separate DC run), itself checked against the design value
*   I_T = 3*nf*(kT/q)*ln(8)/R(T), nf = 1.018,
* with R(T) measured on a replica rppd of the cell's R (same w, l) at this corner and temperature.
* err_pct = 100*|I(21 us) - final|/final. A DC point more than 10 % from the design value (the cell
* or the op in the wrong state), or a sweep that did not end at vdd, prints an "error:" line and no
* err_pct.

VSUP vs 0 dc {vdd} pwl(0 0 1u {vdd})
XRS  vs vp 0 rppd w=20u l=0.7u b=0
VN   vn 0 dc 0.45
XDUT vp vn 0 erita_ptat

* replica of the cell's R (same w, l), 0.5 uA test current (the cell's own ~54 mV drop)
IRR 0 rr dc 0.5u
XRR rr 0 0 rppd w=2u l=41.775u b=18
* absolute temperature of the run, for the design value
BTK tk 0 v=temper+273.15

.csparam vddv={vdd}

.control
* intended operating point at vdd: a DC sweep of the supply from 0 V, each point starting from
* the last (the start-up path followed in DC), read at vdd
dc vsup 0 $&vddv 0.02
let nl = length(v(vs)) - 1
let v_end = v(vs)[nl]
let rrep = v(rr)[nl]/0.5e-6
let i_design = 3*1.018*8.617333e-5*v(tk)[nl]*ln(8)/rrep
let i_final = i(vn)[nl]
let dc_err = abs(i_final/i_design - 1)
let end_err = abs(v_end - vddv)
let i_final_ua = i_final*1e6
let i_design_ua = i_design*1e6
set p_op = $curplot
print i_final_ua i_design_ua
* start-up from zero supply
save i(vn) v(vp)
tran 20n 21u 0 50n
meas tran i21 find i(vn) at=21u
let ifin = {$p_op}.i_final
let dcerr = {$p_op}.dc_err
let enderr = {$p_op}.end_err
let err_pct = 100*abs(i21 - ifin)/ifin
let idsg = {$p_op}.i_design
let start_err = abs(i21/idsg - 1)
let ok = 1
if enderr > 1e-6
  echo "error: ptat_startup: the DC sweep did not end at vdd"
  let ok = 0
end
* a DC point off its design value leaves no final value to compare with; when the current at
* 21 us is below half the design value too, the cell did not start, and that is measured
* against the design value itself
if (dcerr > 0.1) & (start_err > 0.5) & (enderr <= 1e-6)
  echo "ptat_startup: the DC point and the current at 21 us are both far below the design value"
  let err_pct = 100*start_err
  print err_pct
  let ok = 0
end
if (dcerr > 0.1) & (start_err <= 0.5)
  echo "error: ptat_startup: the DC point is more than 10 % from the design value"
  let ok = 0
end
if ok > 0
  print err_pct
end
.endc
.end
