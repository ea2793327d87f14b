ptat_line: erita_ptat current from VP = 3.0 to 3.6 V, V- held at the integrator's virtual ground
* The cell's current is taken where it leaves the cell, at VN (the current the integrator gets).
* VN sits at 0.45 V: VCM (0.4 V) plus the test switch and the kick margin.
* line_pct = |I(3.6) - I(3.0)| / I(3.3) * 100; a cell in the wrong state (not within 20 % of
* I_T = 3*nf*(kT/q)*ln(8)/R(T), R from a replica rppd at this corner and temperature) prints an
* "error:" line and no line_pct.

VP  vp 0 dc {vdd}
VN  vn 0 dc 0.45
XDUT vp vn 0 erita_ptat

* replica of the cell's R (same w, l), 0.5 uA test current (the cell's own ~54 mV drop)
IRR 0 rr dc 0.5u
XRR rr 0 0 rppd w=2u l=41.775u b=18
* absolute temperature of the run, for the design value
BTK tk 0 v=temper+273.15

* Initial guess for the DC solver only (the wanted state, a few 0.1 V out at the corners); the
* solution itself is checked against the design value.
.nodeset v(xdut.vb)=1.1 v(xdut.vc)=2.0 v(xdut.c1)=1.1 v(xdut.c8)=1.1 v(xdut.e8)=0.5
+ v(xdut.ga)={vdd-0.77} v(xdut.outb)={vdd-0.75} v(xdut.gf)={vdd-0.75} v(xdut.sa)={vdd-0.16}
+ v(xdut.sb)={vdd-0.16}

.control
* operating point at vdd, checked against the design value
op
let rrep = v(rr)/0.5e-6
let i_design = 3*1.018*8.617333e-5*v(tk)*ln(8)/rrep
let i_op = i(vn)
let state_err = abs(i_op/i_design - 1)
let iop_ua = i_op*1e6
let idesign_ua = i_design*1e6
print iop_ua idesign_ua
set p_op = $curplot
* supply sweep, 10 mV steps
dc vp 3.0 3.6 0.01
let i30 = i(vn)[0]
let i33 = i(vn)[30]
let i36 = i(vn)[60]
let line_pct = 100*abs(i36 - i30)/i33
let serr = {$p_op}.state_err
if serr > 0.2
  echo "error: ptat_line: the operating point is more than 20 % from the design value"
else
  print line_pct
end
.endc
.end
