ptat_startup: erita_ptat current 20 us after a 1 us supply ramp, against its intended value
* VP ramps 0 -> vdd in 1 us through ~10 ohm (kit rppd), VN 0 -> 0.45 V with it (X1 at VCM follows
* VREF up); the cell's current is taken at VN. The transient starts from the all-zero state: its
* first point is solved with every source at 0 V (alter ... dc = 0), where zero is the only
* solution, so no solver fallback decides the cell's state at t = 0 (R-5; uic from zero stopped
* the npn at slow and fast). final is not the end of this transient: it is the DC operating point at vdd
* (a separate run, Newton from the cell's intended state as .nodeset, as ptat_line), itself checked
* against the design value
*   I_T = 3*nf*(kT/q)*ln(8)/R(T), nf = 1.018,
* with R(T) measured on a replica rppd of the cell's R (same w, l) at this corner and temperature.
* err_pct = 100*|I(21 us) - final|/final. A DC point more than 10 % from the design value (the cell
* or the op in the wrong state) prints an "error:" line and no err_pct.

VSUP vs 0 dc {vdd} pwl(0 0 1u {vdd})
XRS  vs vp 0 rppd w=20u l=0.7u b=0
VN   vn 0 dc 0.45 pwl(0 0 1u 0.45)
XDUT vp vn 0 erita_ptat

* replica of the cell's R (same w, l), 0.5 uA test current (the cell's own ~54 mV drop)
IRR 0 rr dc 0.5u
XRR rr 0 0 rppd w=2u l=41.775u b=18
* absolute temperature of the run, for the design value
BTK tk 0 v=temper+273.15

* the DC point's start: the cell's intended state (as ptat_line); the transient has no DC point
.nodeset v(xdut.vb)=1.1 v(xdut.vc)=2.0 v(xdut.c1)=1.1 v(xdut.c8)=1.1 v(xdut.e8)=0.5
+ v(xdut.ga)={vdd-0.77} v(xdut.outb)={vdd-0.75} v(xdut.gf)={vdd-0.75} v(xdut.sa)={vdd-0.16}
+ v(xdut.sb)={vdd-0.16}

.csparam vddv={vdd}

.control
* start-up from zero supply, from the all-zero state (its first point solved with every source
* at 0 V); first, so that no earlier analysis's solution is the transient's start
* (ngspice solves a transient's first point with each source's dc value: 0 V here, as at t = 0)
alter vsup dc = 0
alter vn dc = 0
save i(vn) v(vp)
tran 20n 21u 0 50n
meas tran i21 find i(vn) at=21u
set p_tr = $curplot
* intended operating point at vdd
alter vsup dc = $&vddv
alter vn dc = 0.45
save all
op
let rrep = v(rr)/0.5e-6
let i_design = 3*1.018*8.617333e-5*v(tk)*ln(8)/rrep
let i_final = i(vn)
let dc_err = abs(i_final/i_design - 1)
let i_final_ua = i_final*1e6
let i_design_ua = i_design*1e6
print i_final_ua i_design_ua
let i21 = {$p_tr}.i21
let ifin = i_final
let dcerr = dc_err
let err_pct = 100*abs(i21 - ifin)/ifin
let idsg = i_design
let start_err = abs(i21/idsg - 1)
let ok = 1
* a DC point off its design value leaves no final value to compare with; when the current at
* 21 us is below half the design value too, the cell did not start, and that is measured
* against the design value itself
if (dcerr > 0.1) & (start_err > 0.5)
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
